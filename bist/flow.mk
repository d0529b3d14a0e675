# ============================================================================
#  flow.mk  OpenROAD flow settings of the self-test controller
# ============================================================================

export DESIGN_NAME   = grolen_bist
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(BIST_DIR)/grolen_bist.sv
export SDC_FILE      = $(BIST_DIR)/grolen_bist.sdc

# ----------------------------------------------------------------------------
#  Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# ----------------------------------------------------------------------------
#  Timing corners and repair
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
#  Routing
# ----------------------------------------------------------------------------
# The platform's tracks miss the cell grid, so tracks are laid on a 0.48 by
# 0.42 um grid, with a global-routing layer adjustment of 0.3.

export MAKE_TRACKS   = $(BIST_DIR)/flow_tracks.tcl
export FASTROUTE_TCL = $(BIST_DIR)/flow_fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
