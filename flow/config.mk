# ==============================================================================
# config.mk    ORFS settings for the tuning decoder
# ==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = rf_decoder
export PLATFORM           = ihp-sg13g2

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/rf_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/rf_decoder.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The stock flow repairs one corner unless it is given both.

export CORNERS            = slow fast
export TYP_LIB_FILES      = $(LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES     = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES          = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# The core is sized for the power grid's TopMetal1 and TopMetal2 straps rather
# than for the cells, which fill well under a tenth of it. Its corners lie on
# the 0.48 um site and 3.78 um row grid.
export DIE_AREA           = 0 0 100 100
export CORE_AREA          = 17.76 18.9 82.08 79.38
export PLACE_DENSITY      = 0.60

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# The platform's tracks miss the cells' 0.48 um site and 0.42 um row grid, so
# the tracks and the layer adjustment are set here.

export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
