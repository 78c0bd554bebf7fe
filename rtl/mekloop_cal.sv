`timescale 1ns / 1ps

// Start-up RC calibration. Once rst_n has passed a two-flop synchronizer, a
// successive-approximation search sets the 5-bit bank code from code[4] down,
// one 6-clock trial a bit: discharge the replica timer for one clock, charge it
// for four, then clock its comparator once and keep the trial bit if the timer
// node ended above 3/4 of VREFP. The integrators stay in reset (hold) until one
// clock after the last decision, when cal_done rises, the timer is left off and
// the clock gate in front of this logic closes on hold.
module mekloop_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tout,
    output logic [4:0] code,
    output logic       tdis,
    output logic       tchg,
    output logic       tclk,
    output logic       hold,
    output logic       cal_done
);

    localparam int unsigned CHARGE_CLOCKS = 4;
    localparam int unsigned LAST_PHASE = CHARGE_CLOCKS + 1;

    logic [1:0] sync;
    logic       run_n;
    logic [2:0] phase;
    logic [2:0] bit_index;
    logic       searching;

    // reset synchronizer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign run_n = sync[1];

    // search
    // The first discharge clock is the reset itself, so the first edge after
    // release already starts the charge and the trials stay six clocks long.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            code      <= 5'b10000;
            bit_index <= 3'd4;
            phase     <= 3'd0;
            searching <= 1'b1;
            tdis      <= 1'b1;
            tchg      <= 1'b0;
            tclk      <= 1'b0;
            hold      <= 1'b1;
            cal_done  <= 1'b0;
        end else if (searching) begin
            phase <= (phase == 3'(LAST_PHASE)) ? 3'd0 : phase + 3'd1;

            if (phase == 3'd0) begin
                tdis <= 1'b0;
                tchg <= 1'b1;
            end

            if (phase == 3'(CHARGE_CLOCKS)) begin
                tchg <= 1'b0;
                tclk <= 1'b1;
            end

            if (phase == 3'(LAST_PHASE)) begin
                tclk <= 1'b0;
                tdis <= 1'b1;
                code[bit_index] <= tout;
                if (bit_index == 3'd0) begin
                    searching <= 1'b0;
                end else begin
                    code[bit_index - 3'd1] <= 1'b1;
                    bit_index <= bit_index - 3'd1;
                end
            end
        end else begin
            hold     <= 1'b0;
            cal_done <= 1'b1;
        end
    end

endmodule
