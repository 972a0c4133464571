# Lakelight

Lakelight is the monitor-photodiode front end of a laser bias controller on
SKY130 1.8 V MOS. A charge-balancing current-to-digital converter turns a
photocurrent of 10 nA to 10 uA into a count. The photodiode discharges a summing
node held at VSS by an integrator, and every 200 ns cycle a StrongARM comparator
decides whether a packet of Cref x VREF = 2.5 pC is returned. The conversion
controller counts the packets over windows of 65,536 cycles, so the reading
rests on the ratio Cint/Cref = 16 and on VREF, not on a resistor. The datasheet
is doc/datasheet.rst.

```
 VREF ──┬────────────────────────────────────────────┐
        S_ref (P1B, lvt PMOS, n-well at VREF)         │
        │                                             │
     plate A ── S_fire (FIRE, T-switch) ── SUM ──┬── [-] OTA ── OUT ──┬──> comparator ── DEC ──> controller
        │                                  │     │   [+] VSS          │     (VREF)                 │
      Cref 2.5 pF   S_dump (DUMP) to VSS   │     └──── Cint 40 pF ────┘                  decision flop (CLK fall)
        │                                  │                                                        │
       VSS                      IN: photodiode (I_pd out of SUM)        phases <── D (fire) ────────┘
                                                                  CLK ──> P1, P1B, FIRE, FIREB, DUMP
```

Every cycle charges Cref from VREF, and the decision only steers plate A to SUM
(a packet) or to VSS (a dump), so VREF carries the same charge whatever the
light. The middle node of the S_fire T-switch is clamped to VSS while it is open,
so the device that touches SUM never sees a drain-source voltage and cannot leak
into the summing node when hot.

## Results

The table follows doc/datasheet.rst, which gives every figure with its
command. The figures come from `signoff run` in CI over the corners tt (1.8 V,
27 C), ss (1.62 V, -40 C, resistors and MIM high) and ff (1.98 V, 85 C,
resistors and MIM low), except the noise, which is a `signoff sim` run of the
noise bench. "Extracted" is the whole circuit with the drawn core extracted
and the other blocks as schematics, "model" is the real-number model with its
parameters from block runs at the same corner, and "routed" is the controller
after the OpenROAD flow.

| Quantity | Limit | tt | Worst | Source | Bench |
|---|---|---|---|---|---|
| 8 uA to 1 uA ratio error, 250 cycles | 0.5% at tt, 1% every corner | 0.054% | 0.057% (ss) | extracted | ratio |
| Supply current at 8 uA | 500 uA at tt | 309 uA | 463 uA (ff) | extracted | ratio |
| Offset at 85 C, 6 mismatch samples | 5 nA (stretch 1 nA) |  | -0.025 to -0.015 nA | extracted | offset |
| Integrator loop gain at DC | 60 dB | 79.3 dB | 72.1 dB (ss, OUT at 1.4 V) | extracted loads | loop |
| Phase margin, packet on and off | 55 deg | 78.4 deg | 71.6 deg (ff) | extracted loads | loop |
| Bias start-up error at 30 us | 2% | 0.0015% | 0.0023% (ss) | schematic | startup |
| INL in % of 10 uA, 10 nA to 10 uA | 0.1% (stretch 0.03%) | 0.020% | 0.022% (ss) | model | linearity |
| Model against transistors on the ratio | 0.5% | 0.0026% | 0.0032% (ff) | model, extracted | ratio |
| Model's ratio error less the transistors' | 0.01 points (project) | 0.0026 | 0.0032 (ff) | model, extracted | ratio |
| Controller bench failures, unknown outputs after reset | 0, 0 | 0, 0 |  | Icarus | logic |
| Controller setup slack, 5% derate | 0 ns |  | 2.12 ns slow, 2.82 ns fast | routed | flow |
| Controller hold slack, 5% derate | 0 ns |  | 0.140 ns slow, 0.107 ns fast | routed | flow |
| Detailed-route violations | 0 | 0 |  | routed | flow |
| Bias error 20 us after a supply dip | 2% (project) | 0.0002% | 0.0002% (ss) | schematic | rearm |
| CLK fall to D, routed decision path | 3 ns (project) | 0.97 ns | 1.57 ns (ss) | schematic, routed path | fire_timing |
| D settled before P2 moves | 1 ns (project) | 4.18 ns | 3.47 ns (ff) | schematic, routed path | fire_timing |
| Decisions against OUT beyond 2 mV | 0 (project) | 0 | 0 | extracted | ratio |
| Packet growth, 10 uA against 10 nA | 0.1% (project) | 0.075% | 0.080% (ss) | extracted | core |
| Packet kick at SUM, 10 uA | 56 mV (plan, missed) | 91 mV | 102 mV (ff) | extracted | core |
| Noise in a window at 10 uA | none | 0.046 counts rms | 0.053 counts rms (ff) | .noise estimate | noise |
| Core DRC and LVS | no error, match | pass |  | layout | lakelight_core.toml |

The real-number model agrees with the extracted transistors on the 8:1 ratio
error within 0.0011 to 0.0032 points. Its packet carries SUM's lag behind the
ramp, (I_pd/Cint)/wt, and the charge that plate A's 22 fF of coupling to OUT
picks up while OUT ramps, which the extraction found. In a 100 uA burst of 8
or 12 cycles on 1 uA, the whole circuit counted 46 and 49 packets and the
model 46 and 50 (doc/crossings.rst).

The last two CI runs (`.ci/run` in a fresh clone with an empty HOME, on 8
cores) passed in 21.2 and 23.7 minutes. In the second, the rows took 15.8
minutes and the planted faults 6.5.

## Use

On a fresh machine these two commands do all the set-up:

    make demo    # the whole circuit at tt: count, residue and reading at 8 uA and 1 uA, and their ratio
    make test    # build from source, signoff run on both configurations, pytest, then print signoff/pending

`make layout` draws the core into build/layout/lakelight_core.gds, and `make
extract` extracts it with Magic through `signoff extract` and merges each
device's fingers for the transient benches. `make plots` runs the benches
behind the datasheet's curves and writes the PNGs in plots/. `make crossings`
runs the block benches at the crossings of the specification's ranges and the
whole-circuit cases of doc/crossings.rst, outside CI.

The project needs `signoff`, the sign-off command installed on these machines,
with ngspice, Magic, Netgen and KLayout for DRC, LVS and extraction, Icarus
Verilog for the controller's benches and the model, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME` for the controller's flow, the sky130A
PDK under `PDK_ROOT`, and Python 3 with NumPy, matplotlib, the klayout module
and pytest. `make test` runs `signoff run` on signoff/lakelight_core.toml (the
drawn core: DRC, LVS, extraction and the packet_growth row) and on
signoff/lakelight.toml (every row of the specification, the project's own rows
and the planted faults). Only a last line of SIGNOFF PASS is signed off. While
rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Conversion controller

rtl/lakelight_controller.sv holds the decision flop and the window counter.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 5 MHz conversion clock |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released in step with the falling clock edge; fire and every output are 0 during reset |
| decision | in | 1 | DEC, the comparator's latched decision |
| fire | out | 1 | D, the decision flop, captured at the falling clock edge |
| count | out | 16 | packets over the last complete window of 65,536 cycles, saturating at 65,535 |
| valid | out | 1 | one-cycle strobe when count is loaded, from the second window after reset |
| overrange | out | 1 | the last window held fire at 1 for more than 16 cycles in a row (the run counted across windows), or its count saturated |

The flop drives fire through its own kit buffer and the counter through
another, so the load on the fire path does not depend on the counter's
placement. The controller goes through the PDK's stock OpenROAD flow for
sky130hd (flow/run.sh), and the `flow` bench times the routed result at
ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate. The cells of the routed path
from clk to fire, with their extracted wiring, are written by
flow/decision_path.py into benches/decision_path.spice, which every
whole-circuit bench includes.

The SDC bounds clk fall to fire at each library corner. The rows fire_margin
(D settled at least 1 ns before P2 moves) and fire_delay (at most 3 ns from
CLK fall to D) judge that path in ngspice. OpenSTA reads the same cells
longer, so each allowance is scaled by the ratio of the two tools' delays on
the routed path itself (flow/README.md has the commands):

| | ss_n40C_1v60 | ff_n40C_1v95 |
|---|---|---|
| t_fire_ns in ngspice, routed path | 1.574 ns | 0.712 ns |
| p2_margin_ns in ngspice | 6.043 ns | 3.471 ns |
| fire path in OpenSTA before the derate | 2.486 ns | 0.894 ns |
| ratio, OpenSTA to ngspice | 1.579 | 1.256 |
| allowed by fire_margin, t_fire + margin - 1 ns, in OpenSTA | 10.45 ns | 4.00 ns |
| allowed by fire_delay, 3 ns, in OpenSTA | 4.74 ns | 3.77 ns |
| bound in the SDC | 4.73 ns | 3.76 ns |

fire_delay is the tighter row at both corners and sets the bound, rounded
down. An earlier bound scaled by the ratio of the stand-in path
(benches/decision_path_standin.spice: 1.675 at ss and 1.312 at ff) would have
let the routed path reach 3.03 ns in ngspice at ss (doc/design_review.rst,
MR1).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: bias, OTA, DAC, core, comparator, phases, top level |
| benches/ | ngspice testbenches, the model's block decks, the controller's Icarus benches, and the routed decision path |
| layout/ | the klayout.db script that draws the core, and the merge of the extracted fingers |
| rtl/ | the conversion controller |
| model/ | the real-number model and its runner |
| flow/ | the controller's OpenROAD flow configuration, SDC and timing scripts |
| lakelight/ | the residue-corrected measurement, the command benches, the model's block runs and the demo |
| design/ | gm/ID tables, the plot scripts, and the configurations of the crossing runs |
| signoff/ | the two configurations, the locked limits, and the pending list |
| tests/ | pytest cases, their inputs, and planted faults |
| doc/ | datasheet, design review, design failures, crossings |

## Blocks

| Cell | Ports | Content |
|---|---|---|
| lakelight_bias | VDD VSS VBP | beta multiplier with a poly resistor; a pfet W=4 L=1 at VBP carries 5.03 uA at tt. Its start-up injector turns on whenever a copy of the NMOS diode's current falls below that of a weak PMOS stack, so it re-arms after any supply dip; the stack draws 56 nA at tt (schematic, `signoff sim ... startup` and `rearm`) |
| lakelight_ota | VDD VSS INP INN OUT VBP | two-stage Miller OTA, ground-sensing pfet pair sized at gm/ID 15 from the tables of design/gmid.py, 280 uA at tt (schematic, `signoff sim ... ota`) |
| lakelight_dac | VDD VSS VREF SUM P1 P1B FIRE FIREB DUMP | Cref as two 1.25 pF MIM units, S_ref, the S_fire T-switch with its clamp, S_dump |
| lakelight_core | VDD VSS VBP VREF IN OUT P1 P1B FIRE FIREB DUMP | OTA, DAC and Cint (32 MIM units); drawn by layout/lakelight_core.py |
| lakelight_comparator | VDD VSS INP INN CLK Q | StrongARM with kickback cancellation and a NAND SR latch |
| lakelight_phases | VDD VSS CLK D P1 P1B FIRE FIREB DUMP | clock buffer, non-overlapping phases with poly RC delays, D gating, switch drivers |
| lakelight | VDD VSS VREF IN CLK DEC D | top level; DEC is the comparator's decision, D the controller's flopped decision |
| lakelight_controller | clk rst_n decision fire count valid overrange | decision flop, reset synchroniser and window counter; synthesised and routed |

## The drawn core

![Layout of lakelight_core](plots/lakelight_core_layout.png)

The core measures 162.5 um x 230.25 um (37,416 um2, the figure
lakelight_core.area_um2 of `signoff run signoff/lakelight_core.toml`). A 6 x 6
array of MIM units of 24.85 um sets the width: 32 units form Cint on one SUM
bottom plate with their top plates joined on met4, the two Cref units sit on
the centre diagonal, and two dummies sit on the other diagonal, all four on a
separate VSS bottom plate. Plate A leaves the centre on met5 across two Cint
units. The transistors lie in a strip below the array. The OTA's input pair
is a cross-quad (AABB over BBAA) with a dummy finger at each end of each row,
in its own n-well with an n-tap ring, and the NMOS mirror is interdigitated
ABBA. The DAC's switches sit in a p-tap ring, and S_ref is an lvt pfet in its
own n-well on VREF. SUM runs up to the array as one met3 column with a VSS
shield on each side, and every switching line leaves the core on the far
side. The PNG is drawn from the built GDS by design/layout_plot.py.

The converter's configuration simulates Magic's extraction of the core with
each device's fingers merged into one device (layout/merge_fingers.py, named
by the `extracted` key of the core's cell), because the 87 fingers cost more
than a third of a whole-circuit run's CPU as separate devices. The merge keeps
every wiring capacitance, and signoff matches the merged netlist to the
schematic. The core's own configuration judges Magic's netlist as it is.

The planted layout fault (tests/faults/pair_finger_on_vss.patch) puts the gate
of one input-pair finger on VSS, the other input, and must fail LVS. The
other planted faults are a second-stage nmos of the OTA drawn at the kit's
shortest length (it moves the model's A0 and fails loop_gain at ff), the model
without its tracking term (it fails model_error), the bias without its
start-up (it fails startup), and a run limit compared with >= in the
controller (it fails logic_failures).
