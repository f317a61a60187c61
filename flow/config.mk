# ---------------------------------------------------------------------------
# config.mk    ORFS configuration of pll_ctrl on ihp-sg13g2
# ---------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ---------------------------------------------------------------------------
# Design and sources
# ---------------------------------------------------------------------------
export DESIGN_NAME            = pll_ctrl
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FLOW_DIR)/pll_ctrl.sdc
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 20000

# The flow drops SDC_FILE before clock tree synthesis, so the hook reads it here.
export PLL_CTRL_SDC = $(SDC_FILE)

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.45
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# ---------------------------------------------------------------------------
# Clock tree and repair
# ---------------------------------------------------------------------------
# The kit's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ---------------------------------------------------------------------------
# Route and finish
# ---------------------------------------------------------------------------
# Decap cells break rule M1.b, so the rows are filled with fill cells alone,
# and before detailed routing, where the router sees them.
export FILL_CELLS            = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL  = $(FLOW_DIR)/fill_rows.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_reports.tcl
export OR_SEED               = 7
export USE_FILL              = 1
