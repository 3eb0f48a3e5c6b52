export DESIGN_NAME = pll_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SDC_FILE = $(DESIGN_DIR)/pll_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
# keeps the counters' adders fast on sky130hd
export SYNTH_ARGS = -noabc
# The flow takes the period from the SDC's text, where it finds only a variable.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# corners
# the kit's slowest and fastest hd views; it has none at 125 C
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# repair at both corners, budgets against the built tree
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export PLL_CTRL_SDC = $(SDC_FILE)

# tie cells padded at every legalisation
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/padding.tcl

export OR_SEED = 1

# worst slack at each corner for the bench
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
