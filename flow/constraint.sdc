# 6.4 MHz loop clock, 5% derate
current_design mekloop_cal

set clock_period 156.25
create_clock -name clk -period $clock_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# tout comes from the timer's latch and the outputs drive kit buffers in the
# analog, so both get a fifth of the period.
set_input_delay [expr {0.2 * $clock_period}] -clock clk [get_ports tout]
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_load 0.005 [all_outputs]

# rst_n is asynchronous on purpose: its release is retimed by the two-flop
# synchronizer, so only the paths behind the synchronizer are timed.
set_false_path -from [get_ports rst_n]
