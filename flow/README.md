# Controller flow

The controller (rtl/lakelight_controller.sv) is taken from RTL to a routed
layout by the stock OpenROAD-flow-scripts flow on sky130hd. The flow repairs
timing at two corners in one run, slow (ss_n40C_1v60) and fast
(ff_n40C_1v95), and the routed result is then timed again at each corner on
its own, with the kit's extraction rules and a 5% derate.

| File | Content |
|---|---|
| config.mk | design configuration for the flow |
| lakelight_controller.sdc | clock, port budgets and the bound on clk fall to fire |
| config_dual.mk, lakelight_dual_controller.sdc | the same for the dual controller (section Dual controller) |
| run.sh | runs the flow with its work folders under a folder given as argument, for config.mk or the configuration given second |
| keep_buffers.tcl, release_buffers.tcl | dont_touch on each channel's fire_buffer and count_buffer and on its fire net |
| post_cts.tcl | timing repair after the clock tree, with the SDC read again |
| sta.tcl | timing of the routed result at one corner |
| standin.tcl | OpenSTA delay of the stand-in path of benches/decision_path_standin.spice |
| decision_path.py | writes benches/decision_path.spice, or benches/dual_decision_path.spice, from the routed result |

The flow flattens the design, so a channel's cells are named with its
instance as a prefix (channel.fire_buffer, channel.decision_q). The scripts
find them under that name or the bare one.

## Running

    flow/run.sh build/controller
    python3 -m lakelight.flow build/controller
    signoff sim signoff/lakelight.toml flow --corner tt --out build/signoff/flow

run.sh leaves the flow's results in build/controller/results/sky130hd/lakelight_controller/base.
`python3 -m lakelight.flow` runs the flow in orfs/ under the folder given (by
default $SIGNOFF_DIR), times 6_final.odb with OpenSTA at each corner and prints the
figures of the bench `flow`. Wiring is extracted afresh by OpenRCX from
sky130A's calibre rules, maximum at the slow corner and minimum at the fast
one. The flow's own 6_final.spef uses the nominal rules. The bench exits
non-zero when the flow fails, when fire_buffer does not drive the port fire
straight from the decision flop with count_buffer beside it, or when a figure
cannot be read.

| Figure | Meaning |
|---|---|
| setup_slack_slow_ns, setup_slack_fast_ns | worst max slack: setup, recovery and the fire bound |
| hold_slack_slow_ns, hold_slack_fast_ns | worst min slack: hold and removal |
| route_violations | last violation count of the detailed router (5_2_route.log) |
| fire_slack_*_ns, fire_hold_slack_*_ns | the fire bound, and fire moving no earlier than CLK falls |
| fire_path_*_ns | the fire path's delay before the derate, for the bound's conversion |
| decision_path_changed | 1 when benches/decision_path.spice differs from the path written from this run |
| recovery_slack_*_ns, removal_slack_*_ns | asynchronous checks on the reset pins |

The flow takes 1 min 15 s to 1 min 50 s on two cores, as the machine is loaded, and the timing and the path another 6 s.

## Constraints

| Port | Constraint |
|---|---|
| clk | 200 ns period, 1 ns transition |
| decision, rst_n | input delay 0 to 20 ns after the rising edge, 0.5 ns transition |
| count, valid, overrange | output delay 0 to 20 ns, 10 fF |
| fire | 25 fF, bound from the falling edge (below) |

The load on fire is the D pin of lakelight_phases plus its route. The
schematic's pin draws 11.1 fF at tt (10.1 fF at ss, 11.7 fF at ff). This is
the charge taken from a 1 ns step on D with CLK low, the phase outputs loaded
with 60 fF as in benches/fire_timing.sp, integrated over 10 ns in ngspice and
divided by the supply. Both edges agree within 0.15 fF. The route is estimated
at 14 fF, about 100 um of met2. The drawn macro's D pin is larger than the
schematic's, so the 25 fF understates fire's load.

The input delay on rst_n is a modelling choice. It lets OpenSTA time recovery
and removal at the reset synchroniser, whose output then releases every other
register in step with the falling edge.

## Bound on clk fall to fire

The macro bench (signoff/lakelight_macro.toml) measures, in ngspice on the
extracted macro in conversion, the delay from CLK falling at the clock pin to
D at the D pin (clk_fall_to_d_ns) and how long D has settled before FIREB or
DUMP first moves (p2_margin_ns), through the routed decision path with the
kit's cells extracted from their layout, as OpenSTA's Liberty is. Two rows
bear on the delay. fire_margin needs at least 1 ns of margin, so the delay
may grow by the margin less 1 ns, and fire_delay holds it to 3 ns. OpenSTA
reads the path differently from ngspice, so each allowance is scaled by the
ratio of the two tools' delays on the same path before it goes into the SDC.

    signoff sim signoff/lakelight.toml flow --corner tt
    signoff sim signoff/lakelight_macro.toml macro --corner ss,ff

| | ss_n40C_1v60 | ff_n40C_1v95 |
|---|---|---|
| routed path: clk_fall_to_d_ns, macro bench | 2.325 | 1.002 |
| routed path: p2_margin_ns, macro bench | 6.640 | 3.834 |
| routed path: fire path in OpenSTA, no derate | 2.562 ns | 0.922 ns |
| ratio, OpenSTA / ngspice | 1.102 | 0.920 |
| allowed by fire_margin, OpenSTA | 8.78 ns | 3.53 ns |
| allowed by fire_delay (3 ns), OpenSTA | 3.31 ns | 2.76 ns |
| bound in the SDC | 3.29 ns | 2.74 ns |

fire_delay is the tighter row at both corners, so it sets the bound, rounded
down (the bound was set from a run of the macro before its blocks were final,
which read 2.352 ns and 1.013 ns, so it is 0.02 ns tighter than the table
allows). Two earlier conversions would have let a routed path through with
too much delay. The stand-in path (benches/decision_path_standin.spice,
ratio 1.675 at ss) gave 5.02 ns, and the fire_timing bench, whose kit cells
are simulated without their wiring, read 1.682 ns at ss (with the comparator
and phases still schematics) and gave 4.60 ns,
which would have let a routed path take about 4.2 ns in ngspice with
extracted cells. Note that the library
measures slew from 20% to 80%, so OpenSTA's 1 ns edge is slower than the
bench's 1 ns ramp, and the bench's corners (1.62 V at -40 C, 1.98 V at 85 C)
differ from the libraries'. The ratio takes up both. The bound is a
set_max_delay from the falling edge of clk to fire that counts the clock
tree's latency. The SDC picks it by the Tcl variable lakelight_corner (slow or
fast), which sta.tcl sets. The flow's own run loads both corners and gets the
tighter bound at both.

## Results

Figures of the bench's command, `python3 -m lakelight.flow`, with the
5% derate:

| Figure | Slow | Fast |
|---|---|---|
| setup slack | 0.614 ns | 1.776 ns |
| hold slack | 0.214 ns | 0.160 ns |
| fire bound slack | 0.614 ns | 1.776 ns |
| fire hold slack | 2.265 ns | 0.821 ns |
| fire path, no derate | 2.549 ns | 0.918 ns |
| recovery slack | 81.31 ns | 80.54 ns |
| removal slack | 0.214 ns | 0.160 ns |

The detailed router ends with no violation. The die is 95.4 um x 95.4 um and holds
280 cells besides fill and taps, 77 of them flip-flops. The worst hold slack at both corners is the removal check from
the synchroniser's output to the counter registers.

## Routed decision path

    python3 flow/decision_path.py build/controller/results/sky130hd/lakelight_controller/base

This writes benches/decision_path.spice, which the whole-circuit benches
include. It holds the cells of the routed netlist from the
port clk to fire: the clock tree's root and the leaf buffer of the decision
flop (both clkbuf_4, since CTS_BUF_LIST allows only clkbuf_2 and clkbuf_4), the input buffer on decision (clkdlybuf4s15_1), the
reset buffer of the decision flop (buf_12), the flop (dfrtn_1), fire_buffer and
count_buffer (buf_2). Each net carries its wiring capacitance from
6_final.spef plus the input pins (typical Liberty) of the cells left out (the other clock-tree
branches, the other registers), lumped. D carries the fire net and the same
14 fF route as the SDC. The synchroniser is left out and RST_N drives the
reset buffer in its place, because the whole-circuit benches expect D to
follow DEC from the first falling edge after RST_N rises. The flow bench
writes the file again from its own run and prints decision_path_changed,
which the row routed_path_current holds at 0, so the committed file is the
one that the flow routes.

fire_timing with the routed path, the extracted comparator and phases, and the
kit's cells from their SPICE netlist (`signoff sim signoff/lakelight.toml
fire_timing --corner tt,ss,ff`):

| Corner | t_fire_ns | p2_margin_ns |
|---|---|---|
| ss | 1.734 | 7.775 |
| tt | 1.062 | 5.462 |
| ff | 0.786 | 4.359 |

## Dual controller

The dual controller (rtl/lakelight_dual_controller.sv, with two instances of
rtl/lakelight_channel.sv named channel_a and channel_b) goes through the same
flow with its own configuration and SDC. The settings of config.mk are kept,
the clock-tree buffers included, and the die follows from the 40%
utilisation.

    flow/run.sh build/dual_controller flow/config_dual.mk
    python3 -m lakelight.flow --design dual build/dual_controller
    python3 flow/decision_path.py build/dual_controller/orfs/results/sky130hd/lakelight_dual_controller/base --design dual

`python3 -m lakelight.flow --design dual` prints the single controller's
figures for each bounded port, so fire_slack_slow_ns becomes
fire_a_slack_slow_ns and fire_b_slack_slow_ns, with swap_slack_*_ns,
swap_hold_slack_*_ns and swap_path_*_ns for the swap flop.
decision_path_changed compares against benches/dual_decision_path.spice.

| Port | Constraint |
|---|---|
| decision_a, decision_b, rst_n | input delay 0 to 20 ns after the rising edge, 0.5 ns transition |
| swap_en, window | the same |
| count_a, count_b, diff, valid, overrange_a, overrange_b | output delay 0 to 20 ns, 10 fF |
| fire_a, fire_b | 25 fF each, the single controller's bound from the falling edge, and no move before CLK falls |
| swap | 20 fF, at most 10 ns from the rising edge, and no move before CLK rises |

swap_en and window are static settings. They are registered at a falling
edge, so the input delay of the decisions covers them. swap is a rising-edge
flop output that drives the SWAP pin of lakelight_swap, estimated with its
route at 20 fF. It must settle early in the high half of the clock, while no
packet moves, which the set_max_delay of 10 ns holds at both corners. An
output delay of 0 on the rising edge keeps it from moving before CLK rises.

| Figure | Slow | Fast |
|---|---|---|
| setup slack | 0.192 ns | 1.634 ns |
| hold slack | 0.235 ns | 0.167 ns |
| fire_a bound slack | 0.217 ns | 1.641 ns |
| fire_b bound slack | 0.192 ns | 1.634 ns |
| fire_a, fire_b hold slack | 2.625 ns, 2.645 ns | 0.944 ns, 0.950 ns |
| fire_a, fire_b path, no derate | 2.927 ns, 2.951 ns | 1.047 ns, 1.054 ns |
| swap bound slack | 6.668 ns | 9.011 ns |
| swap hold slack | 2.981 ns | 0.893 ns |
| swap path, no derate | 3.174 ns | 0.942 ns |
| recovery slack | 81.68 ns | 80.66 ns |
| removal slack | 0.235 ns | 0.167 ns |

The detailed router ends with no violation. The die is 182.05 um x 182.05 um
and holds 1402 cells besides fill and taps, 240 of them flip-flops. The flow
takes about 2 min 40 s on two cores.

The clock tree has a third level here (root, one of eight branch buffers,
then a leaf buffer), so each fire path is about 0.4 ns longer than the single
controller's at the slow corner. Note that the flow's own repair, which holds
both corners to the tighter bound of 2.74 ns, ends with fire_b 0.295 ns short
after global routing. Timed at each corner with its own bound, both fire paths
pass. The dual bench reads the slowest channel's path at 2.01 ns at ss in
ngspice with the kit cells as SPICE (row dual_fire_delay, 3 ns). With the
cells extracted from their layout, as the macro bench reads the single path
(2.31 ns against 1.73 ns as SPICE), the dual path was not simulated, and the
same factor would put it near 2.7 ns.

### Routed dual decision path

benches/dual_decision_path.spice holds the subcircuit dual_decision_path
(VDD VSS CLK RST_N DECA DECB SWAP_NEXT DA DB SWAP), built as the single
controller's path is:

| Part | Cells |
|---|---|
| clock | root, two branch buffers and three leaf buffers to the three flops (all clkbuf_4) |
| decisions | each channel's input buffer (clkdlybuf4s15_1), decision flop (dfrtn_1), fire_buffer and count_buffer (buf_2) |
| reset | the synchroniser's output as RST_N, straight to the swap flop, through buf_4 to channel A and on through buf_12 to channel B |
| swap | the swap flop (dfrtp_1) and the port buffer that drives swap (clkdlybuf4s15_1) |

SWAP_NEXT drives the swap flop's D in place of the window logic's
multiplexer. DA and DB carry the 14 fF route of the single path. SWAP carries
only the controller's own wiring, because lakelight_dual.spice already puts
20 fF on SWAP. The swap flop is clocked by the rising edge at which the
benches release RST_N, so SWAP_NEXT must be low at that edge.

In ngspice at tt, with the kit's cells from their SPICE netlist, 11.1 fF on
DA and DB and 20 fF on SWAP, the outputs followed their inputs at each of 12
falling and 12 rising edges after reset:

| Delay at tt, 50% to 50% | Least | Most |
|---|---|---|
| CLK fall to DA | 1.136 ns | 1.179 ns |
| CLK fall to DB | 1.147 ns | 1.191 ns |
| CLK rise to SWAP | 1.124 ns | 1.163 ns |
