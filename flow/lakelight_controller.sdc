current_design lakelight_controller

create_clock -name clk -period 200 [get_ports clk]
set_input_transition 1.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# the comparator decides after the rising edge and its latch holds DEC until the next one
set_input_delay -clock clk -max 20 [get_ports decision]
set_input_delay -clock clk -min 0 [get_ports decision]

# rst_n is given an input delay so that recovery and removal at the synchroniser are timed
set_input_delay -clock clk -max 20 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]
set_input_transition 0.5 [get_ports {decision rst_n}]

# count, valid and overrange
set window_outputs [get_ports {count[*] valid overrange}]
set_output_delay -clock clk -max 20 $window_outputs
set_output_delay -clock clk -min 0 $window_outputs
set_load 0.010 $window_outputs

# fire: the schematic D pin of lakelight_phases (11.1 fF) and its route (14 fF); the drawn
# macro's D pin is larger, so this understates fire's load on the drawn macro
set_load 0.025 [get_ports fire]

# the phases gate D while CLK is low, so D must not move before CLK falls at their
# clock pin; the max side of this output delay gives way to the bound below
set_output_delay -clock clk -clock_fall 0 [get_ports fire]

# clock fall to fire, from fire_delay at ss and ff scaled by the routed path's
# OpenSTA to ngspice ratio (flow/README.md); a run with both corners loaded
# gets the tighter bound at both
set fire_bounds {slow 3.29 fast 2.74}
if {[info exists ::lakelight_corner]} {
    set fire_bound [dict get $fire_bounds $::lakelight_corner]
} else {
    set fire_bound [tcl::mathfunc::min {*}[dict values $fire_bounds]]
}
set_max_delay -fall_from [get_clocks clk] -to [get_ports fire] $fire_bound
