# ============================================================================
# config.mk    ORFS configuration of the sequencer on ihp-sg13g2
# ============================================================================
GW_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
GW_ROOT     := $(abspath $(GW_FLOW_DIR)/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = gw_sequencer
export DESIGN_NICKNAME    = gw_sequencer
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(GW_ROOT)/rtl/gw_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(GW_FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs
export GW_SDC_FILE        = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Timing repair covers both corners, not the typical one alone
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(GW_FLOW_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Port budgets follow the built tree, so timing repair after CTS runs from
# post_cts.tcl once the SDC has been read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(GW_FLOW_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing and finishing
# ----------------------------------------------------------------------------
export FASTROUTE_TCL      = $(GW_FLOW_DIR)/fastroute.tcl

# Decap cells among the fillers break detailed routing on this kit
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
