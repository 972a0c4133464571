# the stand-in path of benches/decision_path_standin.spice at the two library corners
# usage: sta -no_init -exit flow/standin.tcl

set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set netlist [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] decision_path_standin.v]
set stream [open $netlist w]
puts $stream {module decision_path (CLK, RST_N, DEC, D);
  input CLK, RST_N, DEC;
  output D;
  wire clk_input, clk_leaf, fire;
  sky130_fd_sc_hd__clkbuf_1 xinput (.A(CLK), .X(clk_input));
  sky130_fd_sc_hd__clkbuf_4 xtree (.A(clk_input), .X(clk_leaf));
  sky130_fd_sc_hd__dfrtn_1 xflop (.CLK_N(clk_leaf), .D(DEC), .RESET_B(RST_N), .Q(fire));
  sky130_fd_sc_hd__buf_2 xoutput (.A(fire), .X(D));
endmodule}
close $stream

define_corners slow fast
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_verilog $netlist
link_design decision_path
file delete $netlist

create_clock -name clk -period 200 [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_transition 1.0 [get_ports CLK]

# cleaf and cwire of the stand-in, and the schematic D pin of lakelight_phases
set_load 0.010 [get_nets clk_leaf]
set_load [expr {0.020 + 0.0111}] [get_ports D]
set bound 100
set_max_delay -fall_from [get_clocks clk] -to [get_ports D] $bound

foreach corner {slow fast} {
    set path_end [lindex [find_timing_paths -corner $corner -fall_from [get_clocks clk] -to [get_ports D]] 0]
    set delay [expr {$bound - [sta::time_sta_ui [$path_end slack]]}]
    puts "standin_delay_${corner}_ns = [format %.4f $delay]"
}
