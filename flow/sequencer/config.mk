# ==============================================================================
#  config.mk - stock flow settings of the sequencer
# ==============================================================================

SEQUENCER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT  := $(abspath $(SEQUENCER_DIR)/../..)

export DESIGN_NAME     = passim_sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/passim_sequencer.sv
export SDC_FILE           = $(SEQUENCER_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
#  Corners
# ------------------------------------------------------------------------------

# Timing repair sees slow and fast in one session, with the platform's
# slow and fast Liberty. The margin covers the 5% derate of the STA.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
#  Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cell grid, so Metal1 to Metal5 take the
# cells' own pitches.
export MAKE_TRACKS   = $(SEQUENCER_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
#  Clock tree
# ------------------------------------------------------------------------------

# Liberty limits fanout to 8, on clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair runs after the tree, with the SDC read again once the clocks are
# propagated. SDC_FILE is unset in that step, so the path goes by its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_DIR)/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)

# ------------------------------------------------------------------------------
#  Finishing
# ------------------------------------------------------------------------------

# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
