# ----------------------------------------------------------------------------
# cal_search.sdc : constraints of cal_search at 540 MHz
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock and derates
# ----------------------------------------------------------------------------

# The datasheet's clock ends at 525 MHz, and the period is cut a further 3 %.
set clk_period 1.85

create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set outputs [get_ports {cal_go code[*] cal_done}]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 $outputs

# cal_fired comes from the window's sampling flip-flop, which is clocked by a
# copy of the launch path and settles at most 1.2 ns after the sampling edge.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 1.2 [get_ports cal_fired]
set_input_delay  {*}$outside -min 0.4 [get_ports cal_fired]
set_output_delay {*}$outside -max 0.4 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# rst_n is asserted asynchronously and released through the two-stage
# synchroniser, so it keeps one period as a bound and no hold check.
set_input_delay  {*}$outside 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
