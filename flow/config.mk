# pll_ctrl on sky130hd, read by the stock OpenROAD-flow-scripts Makefile
PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
STANDARD_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pll_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/,$(shell cat $(PROJECT_DIR)/rtl/pll_ctrl.f))
export SDC_FILE      = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synth's generic abc pass is left out; the flow's own abc run still maps the cells
export SYNTH_ARGS = -noabc

# slow and fast views nearest the specification's supply and temperature limits
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STANDARD_CELLS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(STANDARD_CELLS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# per-corner slack for the flow bench
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/corners.tcl
