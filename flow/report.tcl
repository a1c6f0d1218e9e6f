# ----------------------------------------------------------------------------
# report.tcl : extraction and corner timing of the routed cal_search
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/5_route.odb

set ::clock_tree_built 1
source $::env(CAL_SEARCH_SDC)

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/cal_search.spef
read_spef $::env(RESULTS_DIR)/cal_search.spef

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format full_clock_expanded
    report_checks -corner $corner -path_delay min -format full_clock_expanded
}

set antenna_nets [check_antennas]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

foreach corner {slow fast} {
    set setup [worst_slack -corner $corner -max]
    set hold  [worst_slack -corner $corner -min]
    puts [format "%s corner: setup %.3f ns, hold %.3f ns" $corner $setup $hold]
    set slack($corner) [expr {min($setup, $hold)}]
}
puts "antenna_nets = $antenna_nets"
puts [format "slack_slow_ns = %.3f" $slack(slow)]
puts [format "slack_fast_ns = %.3f" $slack(fast)]
