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
| run.sh | runs the flow with its work folders under a folder given as argument |
| keep_buffers.tcl, release_buffers.tcl | dont_touch on fire_buffer, count_buffer and the net fire |
| post_cts.tcl | timing repair after the clock tree, with the SDC read again |
| sta.tcl | timing of the routed result at one corner |
| standin.tcl | OpenSTA delay of the stand-in path of benches/decision_path_standin.spice |
| decision_path.py | writes benches/decision_path.spice from the routed result |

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
straight from the decision flop, or when a figure cannot be read.

| Figure | Meaning |
|---|---|
| setup_slack_slow_ns, setup_slack_fast_ns | worst max slack: setup, recovery and the fire bound |
| hold_slack_slow_ns, hold_slack_fast_ns | worst min slack: hold and removal |
| route_violations | last violation count of the detailed router (5_2_route.log) |
| fire_slack_*_ns, fire_hold_slack_*_ns | the fire bound, and fire moving no earlier than CLK falls |
| fire_path_*_ns | the fire path's delay before the derate, for the bound's conversion |
| decision_path_changed | 1 when benches/decision_path.spice differs from the path written from this run |
| recovery_slack_*_ns, removal_slack_*_ns | asynchronous checks on the reset pins |

The flow takes about 1 min 45 s on two cores, and the whole bench 2 to 3 minutes.

## Constraints

| Port | Constraint |
|---|---|
| clk | 200 ns period, 1 ns transition |
| decision, rst_n | input delay 0 to 20 ns after the rising edge, 0.5 ns transition |
| count, valid, overrange | output delay 0 to 20 ns, 10 fF |
| fire | 25 fF, bound from the falling edge (below) |

The load on fire is the D pin of lakelight_phases plus its route. The pin
draws 11.1 fF at tt (10.1 fF at ss, 11.7 fF at ff). This is the charge taken
from a 1 ns step on D with CLK low, the phase outputs loaded with 60 fF as in
benches/fire_timing.sp, integrated over 10 ns in ngspice and divided by the
supply. Both edges agree within 0.15 fF. The route is estimated at 14 fF,
about 100 um of met2.

The input delay on rst_n is a modelling choice. It lets OpenSTA time recovery
and removal at the reset synchroniser, whose output then releases every other
register in step with the falling edge.

## Bound on clk fall to fire

The whole-circuit bench fire_timing measures, in ngspice, the delay from CLK
falling at the clock pin to D at the D pin (t_fire_ns) and how long D has
settled before FIREB or DUMP first moves (p2_margin_ns). Two rows bear on the
delay. fire_margin needs at least 1 ns of margin, so the delay may grow by the
margin less 1 ns, and fire_delay holds it to 3 ns. OpenSTA reads the same
cells longer than ngspice, so each allowance is scaled by the ratio of the two
tools' delays on the same path before it goes into the SDC.

The first routing took its ratio from the stand-in path
(benches/decision_path_standin.spice), timed in OpenSTA by flow/standin.tcl with
the same loads and a 1 ns clock transition. The routed path has another cell
mix and reads a lower ratio, so the bound now comes from the routed path
itself: the fire path's delay before the derate from the flow bench
(fire_path_slow_ns, fire_path_fast_ns) against t_fire_ns of fire_timing, which
includes the routed path.

    signoff sim signoff/lakelight.toml flow --corner tt
    signoff sim signoff/lakelight.toml fire_timing --corner ss,ff
    sta -no_init -exit flow/standin.tcl

| | ss_n40C_1v60 | ff_n40C_1v95 |
|---|---|---|
| stand-in path: t_fire_ns, ngspice | 1.269 | 0.540 |
| stand-in path: delay in OpenSTA | 2.126 ns | 0.708 ns |
| stand-in ratio, OpenSTA / ngspice | 1.675 | 1.312 |
| routed path: t_fire_ns, ngspice | 1.682 | 0.756 |
| routed path: p2_margin_ns, ngspice | 5.936 | 3.427 |
| routed path: fire path in OpenSTA, no derate | 2.584 ns | 0.927 ns |
| routed ratio, OpenSTA / ngspice | 1.536 | 1.226 |
| allowed by fire_margin, OpenSTA | 10.17 ns | 3.90 ns |
| allowed by fire_delay (3 ns), OpenSTA | 4.61 ns | 3.68 ns |
| bound in the SDC | 4.60 ns | 3.67 ns |

fire_delay is the tighter row at both corners, so it sets the bound, rounded
down. With the stand-in ratio the bounds were 5.02 and 3.93 ns, which would
have let a routed path reach 3.03 ns in ngspice at ss. Note that the library
measures slew from 20% to 80%, so OpenSTA's 1 ns edge is slower than the
bench's 1 ns ramp, and the bench's corners (1.62 V at -40 C, 1.98 V at 85 C)
differ from the libraries'. The ratio takes up both. The bound is a
set_max_delay from the falling edge of clk to fire that counts the clock
tree's latency. The SDC picks it by the Tcl variable lakelight_corner (slow or
fast), which sta.tcl sets. The flow's own run loads both corners and gets the
tighter bound at both.

## Results

Figures of `signoff sim signoff/lakelight.toml flow --corner tt`, with the
5% derate:

| Figure | Slow | Fast |
|---|---|---|
| setup slack | 1.887 ns | 2.697 ns |
| hold slack | 0.238 ns | 0.150 ns |
| fire bound slack | 1.887 ns | 2.697 ns |
| fire hold slack | 2.282 ns | 0.827 ns |
| recovery slack | 81.28 ns | 80.53 ns |
| removal slack | 0.238 ns | 0.150 ns |

The detailed router ends with no violation. The die is 95.5 um x 95.5 um and holds
77 flip-flops. The worst hold slack at both corners is the removal check from
the synchroniser's output to the counter registers.

## Routed decision path

    python3 flow/decision_path.py build/controller/results/sky130hd/lakelight_controller/base

This writes benches/decision_path.spice, which the whole-circuit benches
include. It holds the cells of the routed netlist from the
port clk to fire: the clock tree's root and the leaf buffer of the decision
flop (both clkbuf_4, since CTS_BUF_LIST allows only clkbuf_2 and clkbuf_4), the input buffer on decision (clkdlybuf4s15_1), the
reset buffer of the decision flop (buf_4), the flop (dfrtn_1), fire_buffer and
count_buffer (buf_2). Each net carries its wiring capacitance from
6_final.spef plus the input pins (typical Liberty) of the cells left out (the other clock-tree
branches, the other registers), lumped. D carries the fire net and the same
14 fF route as the SDC. The synchroniser is left out and RST_N drives the
reset buffer in its place, because the whole-circuit benches expect D to
follow DEC from the first falling edge after RST_N rises. The flow bench
writes the file again from its own run and prints decision_path_changed,
which the row routed_path_current holds at 0, so the committed file is the
one that the flow routes.

fire_timing with the routed path (`signoff sim signoff/lakelight.toml fire_timing --corner tt,ss,ff`):

| Corner | t_fire_ns | p2_margin_ns |
|---|---|---|
| ss | 1.682 | 5.936 |
| tt | 1.029 | 4.123 |
| ff | 0.756 | 3.427 |
