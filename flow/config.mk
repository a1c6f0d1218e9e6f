# ----------------------------------------------------------------------------
# config.mk : ORFS design configuration of cal_search
# ----------------------------------------------------------------------------

export DESIGN_NAME        = cal_search
export DESIGN_NICKNAME    = cal_search
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(CANMATCH_ROOT)/rtl/cal_search.sv
export SDC_FILE           = $(CANMATCH_ROOT)/flow/cal_search.sdc
export CAL_SEARCH_SDC     = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# The placer's threads spin on a machine that is busy with simulations, and
# the block is small, so one thread costs the least CPU time.
export NUM_CORES          = 1

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# The kit's fanout limit of 8 also binds the clock tree.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Port delays are set against the mean clock arrival, so the SDC is read
# again once the tree exists and timing is repaired after that.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(CANMATCH_ROOT)/flow/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

# The platform's tracks miss the cells' grid, so every routing layer gets the
# cell pitches. The fill leaves out the kit's decap cells.
export MAKE_TRACKS        = $(CANMATCH_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(CANMATCH_ROOT)/flow/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
