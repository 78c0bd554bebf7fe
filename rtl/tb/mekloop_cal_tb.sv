`timescale 1ns / 1ps

// Calibration over the bank's range, in sixteenths of a unit plate, against
// the replica timer model, with the logic behind its clock gate
module mekloop_cal_tb;

    localparam real CLOCK_PERIOD = 156.25;
    localparam integer DONE_CLOCKS = 33;
    localparam integer AFTER_DONE_CLOCKS = 16;
    localparam integer TIMEOUT_CLOCKS = 64;
    localparam integer STEPS_PER_UNIT = 16;
    localparam integer CODES = 32;
    localparam real FIXED_UNITS = 23.0;
    localparam integer REPORT_LIMIT = 20;

    logic       clk = 1'b0;
    logic       gated_clk;
    logic       rst_n = 1'b0;
    logic       tout;
    logic [4:0] code;
    logic       tdis;
    logic       tchg;
    logic       tclk;
    logic       hold;
    logic       cal_done;

    integer failures = 0;
    integer points = 0;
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

    task automatic fail(input string message, input real units);
        failures = failures + 1;
        if (failures <= REPORT_LIMIT)
            $display("FAIL at %0.4f units: %s", units, message);
    endtask

    // expected code from the timer's crossings
    // The search keeps a bit when the node is above 3/4 of VREFP after four
    // charge clocks, so the code must be the largest whose crossing comes
    // first. Below the bank's range every bit is dropped.
    function automatic integer expected_code;
        integer k;
        expected_code = 0;
        for (k = 0; k < CODES; k = k + 1)
            if (timer.crossing_time(k) < timer.CHARGE_TIME) expected_code = k;
    endfunction

    // one calibration
    task automatic calibrate(input real units, input real release_offset);
        realtime release_time;
        realtime done_time;
        integer clocks;
        integer expected;
        logic [4:0] final_code;

        timer.target_units = units;
        expected = expected_code();

        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        if (cal_done !== 1'b0 || hold !== 1'b1) fail("cal_done or hold not reset", units);
        #(release_offset);
        rst_n = 1'b1;
        release_time = $realtime;

        // search
        clocks = 0;
        while (cal_done !== 1'b1 && clocks < TIMEOUT_CLOCKS) begin
            @(negedge clk);
            clocks = clocks + 1;
            if (cal_done === 1'b0 && hold !== 1'b1) fail("hold low during the search", units);
            if (cal_done !== 1'b1 && cal_done !== 1'b0) fail("cal_done unknown", units);
        end
        if (cal_done !== 1'b1) begin
            fail("no cal_done", units);
            return;
        end
        done_time = done_rise;
        if (done_time < release_time) fail("cal_done did not restart", units);

        if (done_time - release_time > DONE_CLOCKS * CLOCK_PERIOD)
            fail($sformatf("cal_done %0.1f clocks after rst_n", (done_time - release_time) / CLOCK_PERIOD), units);

        // result
        final_code = code;
        if (final_code !== expected[4:0])
            fail($sformatf("code %0d, expected %0d", final_code, expected), units);
        if (!$isunknown(final_code) && units > FIXED_UNITS - 0.5 && units < FIXED_UNITS + CODES - 0.5
            && (FIXED_UNITS + final_code - units > 0.5 || units - (FIXED_UNITS + final_code) > 0.5))
            fail($sformatf("code %0d rounds %0.3f units", final_code, units), units);

        // after done
        repeat (AFTER_DONE_CLOCKS) begin
            @(negedge clk);
            if (hold !== 1'b0) fail("hold not released with cal_done", units);
            if (cal_done !== 1'b1) fail("cal_done fell", units);
            if (tchg !== 1'b0 || tclk !== 1'b0) fail("timer on after cal_done", units);
            if (code !== final_code) fail("code moved after cal_done", units);
        end
        points = points + 1;
    endtask

    always @(posedge cal_done) done_rise = $realtime;

    // hold and cal_done move on the same edge
    always @(hold or cal_done)
        #0.001 if (rst_n === 1'b1 && hold !== ~cal_done)
            fail("hold and cal_done apart", timer.target_units);

    // the gate closes behind cal_done
    always @(posedge gated_clk)
        if (cal_done === 1'b1 && rst_n === 1'b1)
            fail("logic clocked after cal_done", timer.target_units);

    initial begin : sweep
        integer step;
        real units;
        real release_offset;

        // Points sit half a step off every unit boundary so that no crossing
        // lands exactly on the tclk edge. They run a unit past either end.
        for (step = 0; step < (CODES + 2) * STEPS_PER_UNIT; step = step + 1) begin
            units = FIXED_UNITS - 1.5 + (step + 0.5) / STEPS_PER_UNIT;
            release_offset = 5.0 + (step % 13) * 11.0;
            calibrate(units, release_offset);
        end

        if (timer.crowbar_events != 0) begin
            failures = failures + timer.crowbar_events;
            $display("FAIL: tdis and tchg high together %0d times", timer.crowbar_events);
        end
        $display("points = %0d", points);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
