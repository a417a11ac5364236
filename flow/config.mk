# rembar_ctrl on sky130hd, read by the stock flow from scripts/flow.tcl

export DESIGN_NAME     = rembar_ctrl
export DESIGN_NICKNAME = rembar_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(REMBAR_ROOT)/rtl/rembar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(REMBAR_ROOT)/flow/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path goes under our own name
export REMBAR_SDC = $(REMBAR_ROOT)/flow/constraint.sdc

# Slow and fast corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Repair after the clock tree
export HOLD_SLACK_MARGIN       = 0.05
export SKIP_CTS_REPAIR_TIMING  = 1
export POST_CTS_TCL            = $(REMBAR_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL   = $(REMBAR_ROOT)/flow/corner_slack.tcl
