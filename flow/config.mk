# ============================================================================
# config.mk    ORFS settings of the test sequencer
# ============================================================================

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = gigrx_seq
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/gigrx_seq.sv
export SDC_FILE           = $(FLOW_SOURCE)/gigrx_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# The power ring sits in the 17.5 um margin, so the core is kept at 100 um
# or more on a side, which the platform's grid needs.
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120
export PLACE_DENSITY      = 0.50

# decap cells are left out because they break Metal1 spacing
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# The library limits fanout to 8, and that limit binds the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
