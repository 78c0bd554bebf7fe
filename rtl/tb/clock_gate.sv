`timescale 1ns / 1ps

// Behavioural kit clock gate (sky130_fd_sc_hd__sdlclkp_1): a latch open while
// clk is low holds enable or scan_enable, and the clock passes while it is set.
module clock_gate (
    input  logic clk,
    input  logic enable,
    input  logic scan_enable,
    output logic gated
);

    logic enabled;

    always @(clk or enable or scan_enable)
        if (clk === 1'b0) enabled = enable | scan_enable;

    assign gated = clk & enabled;

endmodule
