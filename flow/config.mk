export DESIGN_NAME = tilvox_trim
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/tilvox_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/tilvox_trim.sdc

# ABC reads this in ps; the flow would otherwise take the SDC's ns figure
export ABC_CLOCK_PERIOD_IN_PS = 100000000

# TIMING CORNERS
# The macro runs from 1.71 to 1.89 V over -40 to 85 C. The kit's slow files
# that reach below 1.71 V are ss_100C_1v60 and ss_n40C_1v60; at 1.60 V the
# cells are slower cold than hot (buf_1 at its first table point: 103 ps at
# -40 C, 99 ps at 100 C), so ss_n40C_1v60 bounds the slow end. The only fast
# files above 1.89 V are at 1.95 V, and ff_n40C_1v95 is the faster of the two
# on the short, lightly loaded paths that decide hold.
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns at both corners; the 100 us period leaves setup
# far from any cost.
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 1

# FLOORPLAN
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.6
