# ============================================================================
# config.mk    ORFS configuration of the calibration logic
# ============================================================================

PROJECT_ROOT := $(abspath $(dir $(abspath $(DESIGN_CONFIG)))/..)
KIT_LIB_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = kb_cal_fsm
export DESIGN_NICKNAME    = kb_cal_fsm
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/kb_cal_fsm.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Repair against the kit's own slow and fast Liberty, which the bench times
# afterwards. The copies under the platform are an older release.

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock nets as well.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# benches/flow.py passes MAKE_TRACKS and FASTROUTE_TCL on the command line,
# because the platform's tracks miss the cells' grid. A plain make run uses
# the platform's own.

# ----------------------------------------------------------------------------
# Fill
# ----------------------------------------------------------------------------
# Decap cells are left out. They carry Metal1 across the cell, and the fill
# step runs after detailed routing, so the router never sees them.

export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
