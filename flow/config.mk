# abbcal_ctrl on the stock sky130hd flow; run_flow.sh sets ABBCAL_ROOT and the run folder
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = abbcal_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(ABBCAL_ROOT)/rtl/abbcal_ctrl.sv
export SDC_FILE = $(ABBCAL_ROOT)/flow/abbcal_ctrl.sdc

# The kit has no library at 1.62 or 1.98 V. At 1.60 V the ss library is slower at -40 C than at
# 100 C, and at 1.95 V the ff library is faster at -40 C, so we take those two.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export HOLD_SLACK_MARGIN = 0.1

# Timing is repaired in post_cts.tcl, once the tree is built and the clocks are propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ABBCAL_ROOT)/flow/post_cts.tcl

export OR_SEED = 1
export NUM_CORES = 2
