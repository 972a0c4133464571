# usage: LAKELIGHT_CORNER=slow|fast LAKELIGHT_RESULTS=DIR LAKELIGHT_OUT=DIR openroad -no_init -exit flow/sta.tcl

set corner $::env(LAKELIGHT_CORNER)
set results $::env(LAKELIGHT_RESULTS)
set out $::env(LAKELIGHT_OUT)
set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane
set corners {
    slow {lib sky130_fd_sc_hd__ss_n40C_1v60.lib rc max}
    fast {lib sky130_fd_sc_hd__ff_n40C_1v95.lib rc min}
}
set lib [dict get $corners $corner lib]
set rc [dict get $corners $corner rc]

read_liberty $libs/$lib
read_db $results/6_final.odb

set ::clock_tree_built 1
set ::lakelight_corner $corner
read_sdc [file dirname [info script]]/lakelight_controller.sdc

# slow with maximum wiring RC, fast with minimum
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules/rules.openrcx.sky130A.$rc.calibre
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# the fire path's delay before the derate, for the bound's conversion to ngspice's scale
set fire_plain [lindex [find_timing_paths -path_delay max -to [get_ports fire]] 0]
set fire_path [format %.4f [sta::time_sta_ui [expr {$::fire_bound * 1e-9 - [$fire_plain slack]}]]]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 4 > $out/$corner.max.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 4 > $out/$corner.min.rpt
report_checks -path_delay max -to [get_ports fire] -fields {slew cap} -digits 4 > $out/$corner.fire.rpt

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
puts "fire_slack_${corner}_ns = [worst -path_delay max -to [get_ports fire]]"
puts "fire_hold_slack_${corner}_ns = [worst -path_delay min -to [get_ports fire]]"
puts "recovery_slack_${corner}_ns = [async max]"
puts "removal_slack_${corner}_ns = [async min]"
puts "fire_path_${corner}_ns = $fire_path"
