current_design lakelight_dual_controller

create_clock -name clk -period 200 [get_ports clk]
set_input_transition 1.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# each comparator decides after the rising edge and its latch holds DEC until the next one
set_input_delay -clock clk -max 20 [get_ports {decision_a decision_b}]
set_input_delay -clock clk -min 0 [get_ports {decision_a decision_b}]

# rst_n is given an input delay so that recovery and removal at the synchroniser are timed
set_input_delay -clock clk -max 20 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

# swap_en and window are static settings, given the same budget as the decisions
set_input_delay -clock clk -max 20 [get_ports {swap_en window[*]}]
set_input_delay -clock clk -min 0 [get_ports {swap_en window[*]}]
set_input_transition 0.5 [get_ports {decision_a decision_b rst_n swap_en window[*]}]

# counts, difference, valid and overrange
set window_outputs [get_ports {count_a[*] count_b[*] diff[*] valid overrange_a overrange_b}]
set_output_delay -clock clk -max 20 $window_outputs
set_output_delay -clock clk -min 0 $window_outputs
set_load 0.010 $window_outputs

# fire_a and fire_b: the schematic D pin of each channel's lakelight_phases (11.1 fF) and its
# route (14 fF); the drawn D pin is larger, so this understates each fire's load
set fire_ports [get_ports {fire_a fire_b}]
set_load 0.025 $fire_ports

# the phases gate D while CLK is low, so D must not move before CLK falls at their
# clock pin; the max side of this output delay gives way to the bound below
set_output_delay -clock clk -clock_fall 0 $fire_ports

# clock fall to each fire, the single controller's bound (flow/README.md); a run
# with both corners loaded gets the tighter bound at both
set fire_bounds {slow 3.29 fast 2.74}
if {[info exists ::lakelight_corner]} {
    set fire_bound [dict get $fire_bounds $::lakelight_corner]
} else {
    set fire_bound [tcl::mathfunc::min {*}[dict values $fire_bounds]]
}
set_max_delay -fall_from [get_clocks clk] -to $fire_ports $fire_bound

# swap: the SWAP pin of lakelight_swap and its route, about 20 fF
set_load 0.020 [get_ports swap]

# swap moves at the rising edge and must settle early in the high half, while no
# packet moves; it must not move before CLK rises either
set swap_bound 10
set_output_delay -clock clk 0 [get_ports swap]
set_max_delay -rise_from [get_clocks clk] -to [get_ports swap] $swap_bound
