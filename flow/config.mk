# ORFS design configuration of the output deserializer, run by flow/flow.py
KEIBAND_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = deser
export PLATFORM    = sky130hd

export VERILOG_FILES = $(KEIBAND_ROOT)/rtl/deser.sv
export SDC_FILE      = $(KEIBAND_ROOT)/flow/deser.sdc
# SDC_FILE is unset after synthesis: the post-CTS hook reads the constraints under this name
export DESER_SDC     = $(KEIBAND_ROOT)/flow/deser.sdc

# Repair at the slow and the fast corner, the kit's sign-off pair, which brackets ss 1.71 V -40 C and
# ff 1.89 V 105 C. Synthesis maps at the platform's typical Liberty.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# No adder map, so that yosys's extract_fa never folds plain gates into the kit's half-adder cells. In the
# block's earlier counter version it built the count's compare from two chained half adders, which cost
# 0.35 ns of setup slack at the slow corner.
export ADDER_MAP_FILE :=

# Floorplan and placement. The ports take plain buf_4 buffers because the flow's own choice was
# clkdlybuf4s15_1, a delay cell, which cost the dout path 0.13 ns at the slow corner.
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# Timing repair to a little over zero at both corners, after the tree in the post-CTS hook
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KEIBAND_ROOT)/flow/post_cts.tcl
