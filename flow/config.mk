# ------------------------------------------------------------------------------
# config.mk    stock-flow settings of the sequencer on ihp-sg13g2
# ------------------------------------------------------------------------------

export DESIGN_NAME        = gw_seq
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(GW_ROOT)/rtl/gw_seq.sv
export SDC_FILE           = $(GW_ROOT)/flow/gw_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ==============================================================================
# Corners
# ==============================================================================
# The flow repairs timing at one corner unless both Liberty sets are loaded.
# Hold is repaired to 0.1 ns, so that the routed parasitics do not take the
# last slack below zero.

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ==============================================================================
# Floorplan
# ==============================================================================

export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.60

# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows).
export MAKE_TRACKS        = $(GW_ROOT)/flow/make_tracks.tcl

# ==============================================================================
# Clock tree
# ==============================================================================
# The Liberty fanout limit of 8 binds the clock tree as well, so the leaf
# clusters hold at most 8 sinks and the root is buffered every 100 um.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ==============================================================================
# Routing and fill
# ==============================================================================

export FASTROUTE_TCL      = $(GW_ROOT)/flow/fastroute.tcl

# Decap cells are left out of the fill. Placed before detailed routing, the
# plain fill cells route clean.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
