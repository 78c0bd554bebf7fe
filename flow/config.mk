# Calibration logic on sky130hd in the stock flow
export DESIGN_NAME     = mekloop_cal
export DESIGN_NICKNAME = mekloop_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(MEKLOOP_ROOT)/rtl/mekloop_cal.sv
export SDC_FILE           = $(MEKLOOP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# The kit's ss at 1.60 V and 100 C and its ff at 1.95 V and -40 C, each timed
# for setup and hold. Both lie beyond the project's ss_cold (1.71 V) and
# ff_hot (1.89 V) in supply.
SKY130HD_LIB      = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.5
