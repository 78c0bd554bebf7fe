`timescale 1ns / 1ps

// Behavioural replica timer: the node charges from VREFP through the replica
// RC while tchg is high, empties while tdis is high, and a latch clocked by
// tclk holds whether the node was above 3/4 of VREFP. Power-up leaves the node
// and the latch unknown until a discharge and a decision set them.
module replica_timer (
    input  logic       tdis,
    input  logic       tchg,
    input  logic       tclk,
    input  logic [4:0] code,
    output logic       tout
);

    localparam real CLOCK_PERIOD = 156.25;
    localparam real CHARGE_TIME = 4.0 * CLOCK_PERIOD;
    localparam real TARGET_RC = CHARGE_TIME / $ln(4.0);
    localparam real DISCHARGE_TAU = 1.0;
    localparam real DECISION_DELAY = 2.0;
    localparam real FIXED_UNITS = 23.0;
    localparam integer CODES = 32;

    // Units the integrators need at the target, 36 for a nominal part (code 13)
    real target_units = 36.0;

    // node, in units of VREFP
    real     node = 0.0;
    logic    node_known = 1'b0;
    realtime last_update = 0;
    logic    last_tdis = 1'bx;
    logic    last_tchg = 1'bx;
    logic [4:0] last_code = 5'bxxxxx;
    integer  crowbar_events = 0;

    // The replica's trim puts the decision half a unit above the target, so
    // the timer sees the bank half a unit smaller than the integrators do.
    function automatic real timer_tau(input integer bank_code);
        return TARGET_RC * (FIXED_UNITS - 0.5 + bank_code) / target_units;
    endfunction

    function automatic real crossing_time(input integer bank_code);
        return timer_tau(bank_code) * $ln(4.0);
    endfunction

    // The interval since the last event ran under the switch states held
    // over it, which are the last ones seen.
    task automatic advance;
        real dt;
        dt = $realtime - last_update;
        if (last_tdis === 1'b1 && last_tchg === 1'b0) begin
            node = node * $exp(-dt / DISCHARGE_TAU);
            if (dt >= 20.0 * DISCHARGE_TAU) node_known = 1'b1;
        end else if (last_tdis === 1'b0 && last_tchg === 1'b1) begin
            if ($isunknown(last_code)) node_known = 1'b0;
            else node = 1.0 + (node - 1.0) * $exp(-dt / timer_tau(last_code));
        end else if (last_tdis !== 1'b0 || last_tchg !== 1'b0) begin
            node_known = 1'b0;
        end
        last_update = $realtime;
        last_tdis = tdis;
        last_tchg = tchg;
        last_code = code;
    endtask

    initial tout = 1'bx;

    always @(tdis or tchg or code) begin
        advance();
        if (tdis === 1'b1 && tchg === 1'b1)
            crowbar_events = crowbar_events + 1;
    end

    always @(posedge tclk) begin
        advance();
        tout <= #(DECISION_DELAY) (node_known ? (node > 0.75) : 1'bx);
    end

endmodule
