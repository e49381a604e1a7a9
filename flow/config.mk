# ------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the output encoder
# ------------------------------------------------------------------------------
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = encoder
export DESIGN_NICKNAME    = encoder
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)../rtl/encoder.sv
export SDC_FILE           = $(FLOW_DIR)encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The power ring on TopMetal1 and TopMetal2 needs a core of 100 um or more,
# 20 um inside the die, however few cells it holds.
export DIE_AREA           = 0 0 160 160
export CORE_AREA          = 20 20 140 140
export PLACE_DENSITY      = 0.60

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# The platform's tracks miss the cells' grid, which slows the router.
export MAKE_TRACKS        = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)fastroute.tcl

# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)report.tcl
