# ============================================================================
#  config.mk               OpenROAD flow settings of lasquad_ctrl
# ============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME        = lasquad_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/lasquad_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/lasquad_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
#  Corners
# ----------------------------------------------------------------------------
# The stock flow repairs one corner unless both are named. The Liberty
# lists are the platform's own.

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
#  Floorplan and placement
# ----------------------------------------------------------------------------
# Four registers fill about 200 square micrometres, so the core is set
# by the power ring and one TopMetal stripe pair, not by the cells.

export DIE_AREA      = 0 0 120 120
export CORE_AREA     = 20 20 100 100
export PLACE_DENSITY = 0.35

# ----------------------------------------------------------------------------
#  Clock tree
# ----------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the strobe's tree as well.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
#  Routing
# ----------------------------------------------------------------------------
# The platform's tracks miss the cells' grid. These pitches follow it.

export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers go in before detailed routing, so its DRC covers them. The
# platform's list holds decap cells, which are left out.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
