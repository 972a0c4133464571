# usage: LAKELIGHT_CORNER=slow|fast LAKELIGHT_RESULTS=DIR LAKELIGHT_OUT=DIR [LAKELIGHT_DESIGN=NAME] openroad -no_init -exit flow/sta.tcl

set corner $::env(LAKELIGHT_CORNER)
set design lakelight_controller
if {[info exists ::env(LAKELIGHT_DESIGN)]} {
    set design $::env(LAKELIGHT_DESIGN)
}
set results $::env(LAKELIGHT_RESULTS)
set out $::env(LAKELIGHT_OUT)
set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane
set corners {
    slow {lib sky130_fd_sc_hd__ss_n40C_1v60.lib rc max}
    fast {lib sky130_fd_sc_hd__ff_n40C_1v95.lib rc min}
}

# ports under a set_max_delay, with the SDC variable that holds the bound
set bounded_ports {
    lakelight_controller {fire fire_bound}
    lakelight_dual_controller {fire_a fire_bound fire_b fire_bound swap swap_bound}
}
set bounded [dict get $bounded_ports $design]

set lib [dict get $corners $corner lib]
set rc [dict get $corners $corner rc]

read_liberty $libs/$lib
read_db $results/6_final.odb

set ::clock_tree_built 1
set ::lakelight_corner $corner
read_sdc [file dirname [info script]]/$design.sdc

# slow with maximum wiring RC, fast with minimum
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules/rules.openrcx.sky130A.$rc.calibre
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# each bounded path's delay before the derate, for the bound's conversion to ngspice's scale
set plain_delays {}
dict for {port bound} $bounded {
    set path_end [lindex [find_timing_paths -path_delay max -to [get_ports $port]] 0]
    dict set plain_delays $port [format %.4f [sta::time_sta_ui [expr {[set ::$bound] * 1e-9 - [$path_end slack]}]]]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 4 > $out/$corner.max.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 4 > $out/$corner.min.rpt
dict for {port bound} $bounded {
    report_checks -path_delay max -to [get_ports $port] -fields {slew cap} -digits 4 > $out/$corner.$port.rpt
}

proc worst { args } {
    set ends [find_timing_paths {*}$args -group_path_count 1 -sort_by_slack]
    if { [llength $ends] == 0 } {
        error "no timed path for $args"
    }
    set slack [tcl::mathfunc::min {*}[lmap path_end $ends { $path_end slack }]]
    return [format %.4f [sta::time_sta_ui $slack]]
}

proc async { min_max } {
    set slack ""
    foreach path_end [find_timing_paths -path_delay $min_max -group_path_count 100 -sort_by_slack] {
        if { [$path_end check_role] in {recovery removal} && ($slack eq "" || [$path_end slack] < $slack) } {
            set slack [$path_end slack]
        }
    }
    if { $slack eq "" } {
        error "no $min_max recovery or removal check"
    }
    return [format %.4f [sta::time_sta_ui $slack]]
}

puts "setup_slack_${corner}_ns = [worst -path_delay max]"
puts "hold_slack_${corner}_ns = [worst -path_delay min]"
dict for {port bound} $bounded {
    puts "${port}_slack_${corner}_ns = [worst -path_delay max -to [get_ports $port]]"
    puts "${port}_hold_slack_${corner}_ns = [worst -path_delay min -to [get_ports $port]]"
}
puts "recovery_slack_${corner}_ns = [async max]"
puts "removal_slack_${corner}_ns = [async min]"
dict for {port delay} $plain_delays {
    puts "${port}_path_${corner}_ns = $delay"
}
