# fukal_ctrl through the stock sky130hd flow
PROJECT_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(PROJECT_FLOW_DIR)/..)

export DESIGN_NAME = fukal_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE = $(PROJECT_FLOW_DIR)/constraint.sdc

# synth skips its generic abc, and the flow maps with its liberty abc pass later
export SYNTH_ARGS = -noabc

# Both timing views are repaired and reported. The kit has no view at 125 C, so
# the slow corner is ss at 100 C and 1.60 V, below the lowest supply, and the
# fast one ff at -40 C and 1.95 V, above the highest.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# per-corner slack for the bench, written after the flow's final report
export POST_FINAL_REPORT_TCL = $(PROJECT_FLOW_DIR)/corner_slack.tcl
