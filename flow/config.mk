# ----------------------------------------------------------------------------
# config.mk   ORFS design configuration of tw_debounce
# ----------------------------------------------------------------------------

export PROJECT_ROOT ?= $(realpath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = tw_debounce
export DESIGN_NICKNAME = tw_debounce
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/tw_debounce.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# The stock flow repairs one corner unless both are named.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan and placement
# The logic needs about 800 um2, but the platform's TopMetal2 straps need a
# core wider than 54 um.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cell grid, which slows the router.
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# ---------------------------------------------------------------- clock tree
# Liberty limits every net, the clock's too, to a fanout of 8. CTS_ARGS
# replaces the stock argument list in order to leave out the dummy loads
# that balance the tree: their outputs float, so they carry no parasitics,
# and they load the clock for nothing.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS         = -sink_clustering_enable -repair_clock_nets \
                          -distance_between_buffers $(CTS_BUF_DISTANCE) \
                          -sink_clustering_size $(CTS_CLUSTER_SIZE) -dont_use_dummy_load

# ---------------------------------------------------------------- routing
# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
