`timescale 1ns / 1ps

// Reset test: rst_n asserted mid-search, after cal_done with the clock gated
// off, and at pseudo-random clocks and phases (fixed seed), for a few ns to a
// few clocks
module mekloop_cal_reset_tb;

    localparam real CLOCK_PERIOD = 156.25;
    localparam integer DONE_CLOCKS = 33;
    localparam integer RANDOM_RESETS = 200;
    localparam integer REPORT_LIMIT = 20;

    logic       clk = 1'b0;
    logic       gated_clk;
    logic       rst_n = 1'bx;
    logic       tout;
    logic [4:0] code;
    logic       tdis;
    logic       tchg;
    logic       tclk;
    logic       hold;
    logic       cal_done;

    integer unknown_outputs = 0;
    integer restart_failures = 0;
    integer checks = 0;
    integer seed = 7;
    realtime release_time = 0;
    realtime done_rise = 0;

    clock_gate gate (.clk(clk), .enable(hold), .scan_enable(!rst_n), .gated(gated_clk));

    mekloop_cal dut (
        .clk(gated_clk), .rst_n(rst_n), .tout(tout), .code(code), .tdis(tdis),
        .tchg(tchg), .tclk(tclk), .hold(hold), .cal_done(cal_done)
    );

    replica_timer timer (
        .tdis(tdis), .tchg(tchg), .tclk(tclk), .code(code), .tout(tout)
    );

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    always @(posedge cal_done) done_rise = $realtime;

    // every clock from the first assertion on, in reset or not
    logic checking = 1'b0;
    always @(negedge clk) if (checking) check_outputs("clock");

    task automatic check_outputs(input string when);
        logic [9:0] outputs;
        integer i;
        outputs = {code, tdis, tchg, tclk, hold, cal_done};
        checks = checks + 1;
        for (i = 0; i < 10; i = i + 1)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown_outputs = unknown_outputs + 1;
                if (unknown_outputs <= REPORT_LIMIT)
                    $display("UNKNOWN at %0.3f ns (%s): code %b tdis %b tchg %b tclk %b hold %b cal_done %b",
                             $realtime, when, code, tdis, tchg, tclk, hold, cal_done);
            end
    endtask

    // A calibration that ran to its end must have finished in time on the
    // code of a plain run, 13 for 36.3 units.
    task automatic check_restart;
        if (done_rise < release_time || done_rise - release_time > DONE_CLOCKS * CLOCK_PERIOD
            || code !== 5'd13) begin
            restart_failures = restart_failures + 1;
            if (restart_failures <= REPORT_LIMIT)
                $display("RESTART FAIL at %0.3f ns: code %b, cal_done %b", $realtime, code, cal_done);
        end
    endtask

    // One assertion a given number of clocks after the last release, at an
    // offset after that clock's rising edge, for a given length.
    task automatic pulse_reset(input integer clocks, input real offset, input real length);
        repeat (clocks) @(negedge clk);
        if (clocks > DONE_CLOCKS && release_time > 0) check_restart();

        @(posedge clk);
        #(offset);
        rst_n = 1'b0;
        #1 check_outputs("assert");

        #(length - 1.0);
        rst_n = 1'b1;
        release_time = $realtime;
        #1 check_outputs("release");
    endtask

    initial begin : reset_test
        integer i;
        integer clocks;
        real offset;
        real length;

        timer.target_units = 36.3;

        // power-up
        #1 rst_n = 1'b0;
        #1 check_outputs("power-up");
        checking = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        release_time = $realtime;

        // mid-search, at fixed points
        pulse_reset(3, 1.0, 5.0);
        pulse_reset(9, 100.0, 2.0 * CLOCK_PERIOD);
        pulse_reset(13, 0.5, 0.5 * CLOCK_PERIOD);
        pulse_reset(22, 78.0, 1.0 * CLOCK_PERIOD);
        pulse_reset(33, 155.0, 3.0);
        pulse_reset(40, 20.0, 3.0 * CLOCK_PERIOD);

        // pseudo-random clocks, phases and lengths
        for (i = 0; i < RANDOM_RESETS; i = i + 1) begin
            clocks = {$random(seed)} % 48;
            offset = ({$random(seed)} % 625) * 0.25;
            if ({$random(seed)} % 2)
                length = 2.0 + ({$random(seed)} % 40);
            else
                length = (1 + {$random(seed)} % 3) * CLOCK_PERIOD;
            pulse_reset(clocks, offset, length);
        end

        // last run to its end
        repeat (DONE_CLOCKS + 4) @(negedge clk);
        check_restart();

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("restart_failures = %0d", restart_failures);
        $finish;
    end

endmodule
