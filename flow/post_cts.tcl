# ----------------------------------------------------------------------------
# post_cts.tcl : timing repair of cal_search after the clock tree
# ----------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(CAL_SEARCH_SDC)

repair_timing_helper
detailed_placement
