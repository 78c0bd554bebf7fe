# Calibration logic, compiled for ngspice's d_cosim (Icarus)
RTL_BUILD := build/rtl

.PHONY: rtl
rtl: $(RTL_BUILD)/mekloop_cal.vvp

$(RTL_BUILD)/mekloop_cal.vvp: rtl/mekloop_cal.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ $<

# Sweep testbench and reset test of the calibration logic
.PHONY: logic
logic:
	rtl/tb/run_logic.sh build/logic
