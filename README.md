# Lakelight

Lakelight is the monitor-photodiode front end of a laser bias controller on
SKY130 1.8 V MOS. A charge-balancing current-to-digital converter turns a
photocurrent of 10 nA to 10 uA into a count. The photodiode discharges a summing
node held at VSS by an integrator, and every 200 ns cycle a StrongARM comparator
decides whether a packet of Cref x VREF = 2.5 pC is returned. The conversion
controller counts the packets over windows of 65,536 cycles, so the reading
rests on Cref x VREF and the clock period, not on a resistor, and follows the
MIM's corner (the datasheet's Limitations). The datasheet is doc/datasheet.rst.

```
 VREF ──┬────────────────────────────────────────────┐
        S_ref (P1B, lvt PMOS, n-well at VREF)         │
        │                                             │
     plate A ── S_fire (FIRE, T-switch) ── SUM ──┬── [-] OTA ── OUT ──┬──> comparator ── DEC ──> controller
        │                                  │     │   [+] VSS          │     (VREF)                 │
      Cref 2.37 pF  S_dump (DUMP) to VSS   │     └──── Cint 80 pF ────┘                  decision flop (CLK fall)
        │                                  │                                                        │
       VSS                      IN: photodiode (I_pd out of SUM)        phases <── D (fire) ────────┘
                                                                  CLK ──> P1, P1B, FIRE, FIREB, DUMP
```

Every cycle charges Cref from VREF, and the decision only steers plate A to SUM
(a packet) or to VSS (a dump), so VREF carries the same charge whatever the
light. The middle node of the S_fire T-switch is clamped to VSS while it is open,
so the device that touches SUM never sees a drain-source voltage and cannot leak
into the summing node when hot.

A second photodiode channel, lakelight_dual, shares the bias, VREF and CLK,
repeats the core, the comparator and the phases, and crosses the two
photodiodes between its channels at every window boundary in swap mode, so
the channels' gain mismatch cancels (section Dual converter below).

## Results

The table follows doc/datasheet.rst, which gives every figure with its
command. The figures come from `signoff run` in CI over the corners tt (1.8 V,
27 C), ss (1.62 V, -40 C, resistors and MIM high) and ff (1.98 V, 85 C,
resistors and MIM low), except the noise, which is a `signoff sim` run of the
noise bench. Every analog block is drawn, and every row on transistors runs
on Magic's extraction:

| View | Meaning |
|---|---|
| macro | the whole converter as the extracted macro (every block and the top-level wiring), with the controller's routed decision path as kit cells |
| bias, core, comparator, phases | that block's own extraction, with its next stage as the bench gives it |
| core loads | the loop's open copy of the core, built from its cells and carrying the core's extracted wiring |
| model | the real-number model, with its parameters from block runs on the extracted blocks at the same corner |
| routed | the controller after the OpenROAD flow |
| dual | the dual converter: the extracted bias and two of each other drawn block, with the swap block and the top-level wiring as schematic, each channel through the routed dual controller's decision path |

| Quantity | Limit | tt | Worst | View | Bench |
|---|---|---|---|---|---|
| 8 uA to 1 uA ratio error, 250 cycles | 0.5% at tt, 1% every corner | 0.033% | 0.036% (ss) | macro | ratio |
| Supply current at 8 uA | 500 uA at tt | 211 uA | 320 uA (ff) | macro | ratio |
| Offset at 85 C, 6 mismatch samples | 5 nA (stretch 1 nA) |  | -0.050 to 0.041 nA | macro | offset |
| Integrator loop gain at DC, OUT at 0.6, 1.0 and 1.4 V | 60 dB | 79.4 dB | 76.4 dB (ff, OUT at 0.6 V) | core loads | loop |
| Phase margin, packet on and off | 55 deg | 77.1 deg | 69.5 deg (ff) | core loads | loop |
| Cint x wt, packet on | 16 mS (plan) | 24.2 mS | 18.3 mS (ss) | core loads | loop |
| OTA current with its own diode, one channel | 200 uA at tt (plan) | 180.5 uA | 274 uA (ff, no limit) | schematic | ota |
| Bias start-up error at 30 us | 2% | 0.00005% | 0.00005% (tt) | bias | startup |
| INL in % of 10 uA, 10 nA to 10 uA | 0.1% (stretch 0.03%) | 0.0097% | 0.0124% (ss) | model | linearity |
| Model against transistors on the ratio | 0.5% | 0.0051% | 0.0051% (tt) | model, macro | ratio |
| Model's ratio error less the transistors' | 0.01 points (project) | 0.0051 | 0.0051 (tt) | model, macro | ratio |
| Controller bench failures, unknown outputs after reset | 0, 0 | 0, 0 |  | Icarus | logic |
| Controller setup slack, 5% derate | 0 ns |  | 0.614 ns slow, 1.776 ns fast | routed | flow |
| Controller hold slack, 5% derate | 0 ns |  | 0.214 ns slow, 0.160 ns fast | routed | flow |
| Detailed-route violations | 0 | 0 |  | routed | flow |
| Bias error 20 us after a supply dip | 2% (project) | 0% | 0.00003% (ff) | bias | rearm |
| CLK fall to D, routed decision path | 3 ns (project) | 1.06 ns | 1.73 ns (ss) | macro, kit cells as SPICE | ratio |
| D settled before P2 moves | 1 ns (project) | 5.05 ns | 4.05 ns (ff) | macro, kit cells as SPICE | ratio |
| Decisions against OUT beyond 2 mV | 0 (project) | 0 | 0 | macro | ratio |
| Packet growth, 10 uA against 10 nA | 0.1% (project) | 0.048% | 0.056% (ss) | core | core |
| Packet at 10 nA | 2.5 pC within 1% at tt (project) | 2.498 pC | 2.788 pC (ss), 2.224 pC (ff), not judged | core | core |
| Bias start-up error, drawn bias alone | 2% (project) | 0.00005% | 0.00005% (tt) | bias | startup (lakelight_bias.toml) |
| Comparator decision errors at 0.2 mV, soft source | 0 (project) | 0 | 0 | comparator | comparator (lakelight_comparator.toml) |
| Non-overlap of the phases, 100 fF loads | 2 ns (project) | 7.75 ns | 7.30 ns (ss) | phases | phases (lakelight_phases.toml) |
| 8:1 ratio error over 30 cycles | 1% (project) | 0.0046% | 0.089% (ss) | macro | macro (lakelight_macro.toml) |
| CLK fall to D with extracted kit cells | 3 ns (project) | 1.37 ns | 2.31 ns (ss) | macro | macro (lakelight_macro.toml) |
| D settled before P2 moves, extracted kit cells | 1 ns (project) | 4.74 ns | 3.84 ns (ff) | macro | macro (lakelight_macro.toml) |
| Packet kick at SUM, 10 uA | 56 mV (plan, missed) | 126 mV | 140 mV (ff) | core | core |
| Noise in a window at 10 uA | none | 0.048 counts rms | 0.055 counts rms (ff) | .noise estimate | noise |
| DRC (KLayout and Magic), LVS | no error, match | pass |  | every drawn block and the macro | every configuration |
| LEF abstract of the macro | signoff's lef check | pass |  | macro | lakelight_macro.toml |
| Antenna violations, Magic's antenna check | 0 (stand-in for signoff's DRC) | 0 |  | macro | make antenna |
| Dual 8:1 ratio error through a swapped pair of 64-cycle windows | 0.5% (plan) | 0.22% | 0.29% (ss) | dual | dual |
| Two-channel model against the transistors on that ratio | 0.5% (plan) | 0.19% | 0.25% (ss) | model, dual | dual |
| Crosstalk into B at 1 uA with A at 10 uA | 0.02% (plan) | 0.0005% | 0.0005% (tt) | dual | dual |
| Crosstalk into B at 1 uA with A at 15 uA or a 100 uA burst | 0.02% (plan) | 0.0010% | 0.0014% (ss) | dual | dual |
| Dual supply current, both channels at 8 uA | 500 uA at tt (460 uA budget) | 402.7 uA | 611.5 uA (ff) | dual | dual |
| Dual CLK fall to D, both channels | 3 ns (plan) | 1.23 ns | 2.00 ns (ss) | dual, kit cells as SPICE | dual |
| Dual D settled before P2 moves | 1 ns (plan) | 5.00 ns | 4.01 ns (ff) | dual, kit cells as SPICE | dual |
| Channel match with swap off, six mismatch samples | 0.5% (plan) |  | 0.43% | dual | dual_match, make dual-match |
| Swap match, the same samples | 0.02% (plan) |  | 0.0034% | dual | dual_match, make dual-match |
| Swap block break before make | 1 ns (plan) | 1.78 ns | 1.71 ns (ff) | schematic | swap |
| Current drawn from B's summing node with A's at -0.4 and -0.6 V | 20 pA (plan) | 0.002 pA | 0.71 pA (ff) | schematic | swap |
| Dual controller bench failures, unknown outputs after reset | 0, 0 | 0, 0 |  | Icarus | dual_logic |
| Dual controller setup slack, 5% derate | 0 ns |  | 0.192 ns slow, 1.634 ns fast | routed | dual_flow |
| Dual controller hold slack, 5% derate | 0 ns |  | 0.235 ns slow, 0.167 ns fast | routed | dual_flow |
| Dual controller detailed-route violations | 0 | 0 |  | routed | dual_flow |

The real-number model agrees with the extracted transistors on the 8:1 ratio
error within 0.0023 to 0.0051 points. Its packet carries SUM's lag behind the
ramp, (I_pd/Cint)/wt, and the charge that plate A's 0.6 fF of coupling to OUT
picks up while OUT ramps, which the extraction found. The decision path's
kit cells are simulated from the kit's SPICE netlist in the converter's
configuration and from their extracted layout in the macro's, which makes
the path about 0.6 ns slower at ss, so the macro's configuration holds the
fire timing to the same limits (doc/failures.rst).

The OTA runs at 180.5 uA with its own diode (the `ota` bench, schematic, `signoff
sim`), so one converter draws 211 uA at tt and 320 uA at ff (macro, ratio),
and the dual 402.7 uA and 611.5 uA (dual). Cint is 80 pF of
stacked MIM in the footprint of the former 40 pF, which holds Cint x wt at
18.3 mS or more with the OTA at two thirds of its former current
(doc/datasheet.rst, section Integrator OTA).

CI (`.ci/run` in a fresh clone with an empty HOME, on 8 cores) passed in
28.5 minutes on the new core, with SIGNOFF PASS on all six configurations.
In the converter's configuration the rows took 23.2 minutes and the planted
faults 4.6, and the five configurations of kind analog ran beside it. The
figures of the tables come from that run. Two later runs with the same
benches took 30.4 and 30.1 minutes (the last on 5ef1873),
over the 30-minute aim (signoff/pending ci_time), and the
first run on the new core took 29.5 minutes and failed on one check of the
dual controller's bench whose expectation the doubled Cint had made wrong
(doc/failures.rst). The CPU time of these runs was not measured. The run
before the OTA's redesign used about 220 CPU minutes, so on 2 cores CI would
take about two hours; that was not tried. The last run, on 5286770 with one
ngspice thread a run, passed in 39.1 minutes (277 CPU minutes) with the same
figures, SIGNOFF PASS on all six configurations and 99 pytest cases; the run
before it, on two threads a run, failed when the dual bench ran past its
time-out. CI on a8addb7, with the same benches, failed after 48.2 minutes
on a slower host: the converter's configuration is bound by CPU, the host's
speed moves by close to two from hour to hour, and the benches whose runs
queue for the ngspice slots had 40 minutes. They may now take 80, and `make
test` ends with every configuration's verdict lines and the items that
failed. On 95cbc3d CI then passed in 56.0 minutes (395 CPU minutes) on the
slower host, with the same figures, SIGNOFF PASS on all six configurations
and 99 pytest cases (doc/failures.rst, signoff/pending ci_time).

## Use

On a fresh machine these two commands do all the set-up:

    make demo    # the whole circuit at tt: count, residue and reading at 8 uA and 1 uA, and their ratio
    make test    # build from source, the antenna check, signoff run on every configuration, pytest, then print signoff/pending and the verdicts

`make layout` draws every block and assembles the macro under build/layout/,
`make extract` extracts each of them with Magic through `signoff extract` and
merges each device's fingers for the transient benches, and `make lef` writes
the macro's abstract build/lef/lakelight.lef with Magic. `make antenna` runs
Magic's antenna check on the drawn macro, prints the count of violations and
fails on any, or when the check cannot run; `make test` runs it, because
signoff's DRC leaves antennas aside (signoff/pending, antenna). `make coupling`
prints the top-level coupling of every switching line into IN and OUT from
the extractions, and `make compare` runs the 8:1 ratio on the extracted macro
beside the core-only converter at the three corners. `make plots` runs the
benches behind the datasheet's curves and writes the PNGs in plots/. `make
crossings` runs the block benches at the crossings of the specification's
ranges and the whole-circuit cases of doc/crossings.rst. `make dual-match`
runs the dual converter's six mismatch samples (channel_match and
swap_match, design/dual_match.toml). compare, coupling, crossings and
dual-match are not part of CI, and their results are recorded in the
datasheet.

The project needs `signoff`, the sign-off command installed on these machines,
with ngspice, Magic, Netgen and KLayout for DRC, LVS and extraction, Icarus
Verilog for the controller's benches and the model, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME` for the controller's flow, the sky130A
PDK under `PDK_ROOT`, and Python 3 with NumPy, matplotlib, the klayout module
and pytest. `make test` runs `signoff run` on every configuration in
signoff/ and then pytest:

| Configuration | Kind | What it judges |
|---|---|---|
| lakelight_core.toml | analog | the drawn core: DRC, LVS, extraction, packet_growth, the planted fault pair_finger_on_vss |
| lakelight_bias.toml | analog | the drawn bias: DRC, LVS, extraction, bias_startup |
| lakelight_comparator.toml | analog | the drawn comparator: DRC, LVS, extraction, comparator_errors |
| lakelight_phases.toml | analog | the drawn phases: DRC, LVS, extraction, nonoverlap |
| lakelight_macro.toml | analog | the assembled macro: DRC, LVS, extraction, the LEF abstract, macro_ratio, the planted fault fire_dump_crossed |
| lakelight.toml | models | every row of the specification and the project's own rows on the extracted blocks and macro, the model, the controller, the swap block, the dual converter and its controller, and the other planted faults |

Only a last line of SIGNOFF PASS is signed off. While rows stand in
signoff/pending the verdict is SIGNOFF OPEN.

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
| overrange | out | 1 | a run of more than 16 fire cycles touched the last window (the run counted across windows), or its count saturated |

A run of fire cycles still open at a window's end counts against that window
as well, so the window's count, valid and overrange wait until the run ends
or passes 16 cycles, at most 17 cycles after the boundary. A run that passes
16 flags every window it touched.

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
CLK fall to D) judge that path in ngspice. OpenSTA reads the path
differently, so each allowance is scaled by the ratio of the two tools'
delays on the routed path itself, timed in ngspice on the extracted macro
with the kit's cells extracted from their layout (the macro bench;
flow/README.md has the commands):

| | ss_n40C_1v60 | ff_n40C_1v95 |
|---|---|---|
| CLK fall to D in ngspice, routed path | 2.314 ns | 0.997 ns |
| D settled before P2 moves, in ngspice | 6.649 ns | 3.839 ns |
| fire path in OpenSTA before the derate | 2.549 ns | 0.918 ns |
| ratio, OpenSTA to ngspice | 1.102 | 0.921 |
| allowed by fire_margin, delay + margin - 1 ns, in OpenSTA | 8.77 ns | 3.53 ns |
| allowed by fire_delay, 3 ns, in OpenSTA | 3.30 ns | 2.76 ns |
| bound in the SDC | 3.29 ns | 2.74 ns |

fire_delay is the tighter row at both corners and sets the bound, rounded
down from a run of the macro before its blocks were final. The figures are
from the CI run after the channel logic moved into rtl/lakelight_channel.sv,
which routed the path again (the macro bench of lakelight_macro.toml and the
flow bench). Two earlier
conversions would have let a routed path through with too much delay: the
stand-in path's ratio (doc/design_review.rst, MR1), and the fire_timing
bench's, whose kit cells carry no wiring (doc/failures.rst).

## Dual converter

spice/lakelight_dual.spice tracks a second photodiode against the first, for
example a shielded one whose dark current follows the monitor's, so that the
laser controller reads their difference. It shares the bias, VREF and CLK,
repeats the core, the comparator and the phases, and puts the swap block
(spice/lakelight_swap.spice) between the photodiodes and the two summing
nodes. Each swap path is a T-switch like S_fire, whose middle node is
clamped to VSS while it is open, so an overloaded channel's summing node
draws from VSS and never from the other channel. The dual is simulated from
the drawn blocks' extractions, with the swap block and the top-level wiring
as a schematic, and each channel is closed through the routed dual
controller's decision path (benches/dual_decision_path.spice). It is not
drawn as a macro.

rtl/lakelight_dual_controller.sv instantiates the single controller's channel
logic (rtl/lakelight_channel.sv) twice. A pair is two windows of equal
length, and each photodiode's count is its sum over the last pair, in both
modes. With swap_en high the pair's second window is crossed, so each
photodiode passes through both channels and their gain mismatch cancels. swap
moves at the rising edge before the falling edge that closes a window, in the
high half of the clock, when no packet moves. The window after reset, and
the window after a change of window or swap_en, belongs to no pair. A change
is taken only at a pair's end, and valid marks complete pairs.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 5 MHz conversion clock |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released in step with the falling clock edge; every output is 0 during reset |
| decision_a, decision_b | in | 1 | DECA and DECB, the comparators' latched decisions |
| swap_en | in | 1 | swap mode, taken at a pair's end |
| window | in | 2 | window length: 0 for 2^10, 1 for 2^12, 2 for 2^14, 3 for 2^16 cycles, taken at a pair's end |
| fire_a, fire_b | out | 1 | DA and DB, each channel's decision flop at the falling edge, through its own buffer |
| swap | out | 1 | SWAP of lakelight_dual: high crosses photodiode A into channel B and B into A |
| count_a, count_b | out | 17 | each photodiode's packets over the last complete pair |
| diff | out | 18, signed | count_a - count_b |
| valid | out | 1 | one-cycle strobe when the counts, diff and overrange flags load |
| overrange_a, overrange_b | out | 1 | a window of that photodiode's last pair held a run of more than 16 fire cycles in its channel, or a saturated count |

doc/datasheet.rst, section Dual converter, gives the swap block's figures,
the modes and every figure of the dual's rows with its run.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: bias, OTA, DAC, core, comparator, phases, top level |
| benches/ | ngspice testbenches, the model's block decks, the controllers' Icarus benches, and the routed decision paths |
| layout/ | one klayout.db script a drawn block, the script that assembles the macro, their shared device-drawing module, the LEF script, and the merge of the extracted fingers |
| rtl/ | the single and dual conversion controllers and the channel logic they share |
| model/ | the real-number model, its two-channel form, and their runners |
| flow/ | both controllers' OpenROAD flow configurations, SDCs and timing scripts |
| lakelight/ | the residue-corrected measurement, the command benches of the single and dual converters, the model's block runs and the demo |
| design/ | gm/ID tables, the plot scripts, the coupling and comparison scripts, and the configurations of the crossing, comparison and dual mismatch runs |
| signoff/ | the six configurations, the locked limits, and the pending list |
| tests/ | pytest cases, their inputs, and planted faults |
| doc/ | datasheet, design review, design failures, crossings |

## Blocks

| Cell | Ports | Content | Drawn |
|---|---|---|---|
| lakelight_bias | VDD VSS VBP | beta multiplier with a poly resistor; a pfet W=4 L=1 at VBP carries 5.03 uA at tt. Its start-up injector turns on whenever a copy of the NMOS diode's current falls below that of a weak PMOS stack, so it re-arms after any supply dip; the stack draws 56 nA at tt (schematic, before the bias was drawn) | layout/lakelight_bias.py, 36.32 um x 35.9 um, 1,304 um2 |
| lakelight_ota | VDD VSS INP INN OUT VBP | two-stage Miller OTA, ground-sensing pfet pair of 80/1 um at gm/ID near 15 from the tables of design/gmid.py, its output source on a diode of its own, 180.5 uA at tt with that diode (schematic, `signoff sim ... ota`) | in the core |
| lakelight_dac | VDD VSS VREF SUM P1 P1B FIRE FIREB DUMP | Cref as two MIM units of 24.15 um (1.19 pF each), sized with plate A's extracted wiring for a 2.5 pC packet at tt, S_ref, the S_fire T-switch with its clamp, S_dump | in the core |
| lakelight_core | VDD VSS VBP VREF IN OUT P1 P1B FIRE FIREB DUMP | OTA, DAC and Cint (80 pF, 32 stacked pairs of MIM units) | layout/lakelight_core.py, 161.2 um x 236.6 um, 38,248 um2 |
| lakelight_comparator | VDD VSS INP INN CLK Q | StrongARM with kickback cancellation and a NAND SR latch | layout/lakelight_comparator.py, 42.7 um x 43.5 um, 1,858 um2 |
| lakelight_phases | VDD VSS CLK D P1 P1B FIRE FIREB DUMP | clock buffer, non-overlapping phases with poly RC delays, D gating, switch drivers | layout/lakelight_phases.py, 52.02 um x 28.26 um, 1,470 um2 |
| lakelight | VDD VSS VREF IN CLK DEC D | top level; DEC is the comparator's decision, D the controller's flopped decision | layout/lakelight.py, 174.24 um x 305.31 um, 53,197 um2 |
| lakelight_swap | VDD VSS INA INB SUMA SUMB SWAP | four T-switches with their middle nodes clamped to VSS while open, and break-before-make drivers, for the dual converter | schematic |
| lakelight_dual | VDD VSS VREF INA INB CLK SWAP DECA DECB DA DB | dual converter: one bias, the swap block, and two of core, comparator and phases | schematic top level of the drawn blocks |
| lakelight_controller | clk rst_n decision fire count valid overrange | reset synchroniser, window timer and one lakelight_channel (rtl/lakelight_channel.sv: decision flop, window count, run of fire cycles) | synthesised and routed, 95.4 um x 95.4 um |
| lakelight_dual_controller | see Dual converter | reset synchroniser, window timer, pairing and swap, two lakelight_channel | synthesised and routed, 182.05 um x 182.05 um |

The areas are the figures CELL.area_um2 of `signoff run` on each block's
configuration.

## The drawn macro

![Layout of the lakelight macro](plots/lakelight_layout.png)

A user places Lakelight as a hard macro. The core sits at the top, and the
bias, the comparator and the phases stand in a row under it, each drawn by
its own klayout.db script with the devices of layout/devices.py and placed by
layout/lakelight.py, which draws the top-level nets as straight wires. IN
runs from the bottom edge straight up into the core's SUM column, between
two VSS lines on met3 and over a VSS strip on met2, with the bias and the
comparator on its left and the phases on its right. VREF and CLK cross it on
met1 under the VSS strip. OUT runs from the core's output rail straight down
to the comparator, and the phase lines run in a channel on the right. VDD
and VSS are two met4 rings, VSS outside, with straps into every block. Every
pin is on the bottom edge:

| Pin | Direction | Metal | x of its centre |
|---|---|---|---|
| VSS | supply | met4 (outer ring) | 11.28 to 27.5 um |
| VDD | supply | met4 (inner ring, through a gap in the outer) | 28.5 to 32.5 um |
| CLK | in | met3, 0.6 um | 58.49 um |
| DEC | out | met3, 0.6 um | 89.44 um |
| VREF | in | met3, 0.6 um | 92.54 um |
| IN | in | met3, 0.6 um | 105.34 um |
| D | in | met3, 0.6 um | 122.84 um |

`make lef` writes the abstract build/lef/lakelight.lef from the GDS with
Magic, and signoff's lef check holds it to the layout.

| Budget of the macro | Limit (plan) | Figure | Source |
|---|---|---|---|
| Area | 0.06 mm2 | 0.0532 mm2 | layout |
| Coupling of each top-level switching line (CLK, P1, P1B, FIRE, FIREB, DUMP, DEC, D) to IN and to OUT | under 1 fF | at most 0.0005 fF (FIREB to IN) | extracted macro less the blocks' own extractions, `make coupling` |
| 8:1 ratio error against the core-only converter | 0.01 points at each corner | -0.00156 (tt), -0.00076 (ss), +0.00030 (ff) points | extracted macro and extracted core, `make compare` |

Each row of the specification that runs on transistors runs on extracted
layout. The whole-circuit rows (ratio, supply, offset, model agreement,
decisions, fire timing) run on the extracted macro, the start-up and re-arm
rows on the extracted bias, and the loop on an open copy of the core carrying
its extracted wiring. Every extraction is simulated with each device's
fingers merged (layout/merge_fingers.py), while each block's own
configuration judges Magic's netlist as it is.

## The drawn core

![Layout of lakelight_core](plots/lakelight_core_layout.png)

The core measures 161.2 um x 236.6 um (38,248 um2, the figure
lakelight_core.area_um2 of `signoff run signoff/lakelight_core.toml`). A 6 x 6
array of MIM units of 24.85 um sets the width. 32 units form Cint, each a
cap_mim_m3_1 under a cap_mim_m3_2: OUT is the met3 plate below and the met5
plate above, and SUM the met4 plate between them, one sheet each over the
Cint units and their gaps. OUT's met5 drops to its met3 plate through a row
of via stacks along the array's upper edge, clear of every capm2. The two
Cref units (24.15 um) are the lowest two of the right-hand column, right
above their switches, with two dummies above them, all four on a VSS plate
of their own and with no met5 over them. Plate A runs to them on met4 under
the array. The transistors lie in a strip below the array. The OTA's input
pair is a cross-quad (AABB over BBAA) with a dummy finger at each end of each
row, in its own n-well with an n-tap ring, and the NMOS mirror is
interdigitated ABBA. XM7 is drawn in rows of at most 20 fingers, which keeps
every finger within the latch-up rule's 15 um of the ring, and its diode
takes the end of the shortest row. The DAC's switches sit in a p-tap ring,
and S_ref is an lvt pfet in its own n-well on VREF. SUM runs up to the array
as one met3 column with a VSS shield on each side and lifts to the met4 plate
below the array, and every switching line leaves the core on the far side.
The PNG is drawn from the built GDS by design/layout_plot.py.

The converter's configuration simulates Magic's extraction of the core with
each device's fingers merged into one device (layout/merge_fingers.py, named
by the `extracted` key of the core's cell), because its fingers as separate
devices cost more than a third of a whole-circuit run's CPU (measured with
the 87 fingers of the 40 pF core; there are 117 now). The merge keeps
every wiring capacitance, and signoff matches the merged netlist to the
schematic. The core's own configuration judges Magic's netlist as it is.

The planted layout fault (tests/faults/pair_finger_on_vss.patch) puts the gate
of one input-pair finger on VSS, the other input, and must fail LVS. In the
macro, tests/faults/fire_dump_crossed.patch crosses FIRE and DUMP where they
enter the core and must fail the macro's LVS. The other planted faults are a
second-stage nmos of the OTA drawn at the kit's shortest length (it moves the
model's A0 and fails loop_gain at ff), the model without its tracking term
(it fails model_error), the bias without its start-up, in the schematic and
the layout alike (it fails startup), and a run limit compared with >= in the
controller (it fails logic_failures).
