# akaveil sequencer flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = akaveil_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/akaveil_sequencer.sv)
export SDC_FILE = $(FLOW_DIR)/akaveil_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both sign-off corners, not only the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Leave 100 ps of hold margin for sign-off's own extraction
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Repair timing after the tree is built, because the port delays count from it.
# The flow clears SDC_FILE before CTS, so the path is passed under another name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export AKAVEIL_SDC = $(SDC_FILE)

# Write the worst slack of each corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_slack.tcl
