# Lakelight

Lakelight is the monitor-photodiode front end of a laser bias controller on
SKY130 1.8 V MOS. A charge-balancing current-to-digital converter turns a
photocurrent of 10 nA to 10 uA into a count. The photodiode discharges a summing
node held at VSS by an integrator, and every 200 ns cycle a StrongARM comparator
decides whether a packet of Cref x VREF = 2.5 pC is returned. The reading is the
packet count plus the integrator residue, so it rests on the ratio Cint/Cref = 16
and on VREF, not on a resistor.

```
 VREF ──┬────────────────────────────────────────────┐
        S_ref (P1B, lvt PMOS, n-well at VREF)         │
        │                                             │
     plate A ── S_fire (FIRE, T-switch) ── SUM ──┬── [-] OTA ── OUT ──┬──> comparator ── DEC ──> controller
        │                                  │     │   [+] VSS          │     (VREF)                 │
      Cref 2.5 pF   S_dump (DUMP) to VSS   │     └──── Cint 40 pF ────┘                  decision flop (CLK fall)
        │                                  │                                                        │
       VSS                      IN: photodiode (I_pd out of SUM)        phases <── D ───────────────┘
                                                                  CLK ──> P1, P1B, FIRE, FIREB, DUMP
```

Every cycle charges Cref from VREF, and the decision only steers plate A to SUM
(a packet) or to VSS (a dump), so VREF carries the same charge whatever the
light. The middle node of the S_fire T-switch is clamped to VSS while it is open,
so the device that touches SUM never sees a drain-source voltage and cannot leak
into the summing node when hot.

## Results

The core (OTA, DAC and Cint) is drawn by layout/lakelight_core.py and
extracted by `signoff extract` with wiring capacitance. Every whole-circuit
figure below is simulated with that extracted core and the other blocks as
schematics. `signoff run` gives the worst value over the corners tt (1.8 V,
27 C), ss (1.62 V, -40 C, resistors and MIM high) and ff (1.98 V, 85 C,
resistors and MIM low).

| Quantity | Limit | tt | Worst corner | Source and command |
|---|---|---|---|---|
| 8 uA to 1 uA ratio error, 250 cycles | 0.5% at tt, 1% every corner | 0.054% | 0.057% (ss) | extracted core, `signoff run` (ratio) |
| Supply current at 8 uA | 500 uA at tt | 308 uA | | extracted core, `signoff run` (ratio) |
| Offset at 85 C, 6 mismatch samples | 5 nA (stretch 1 nA) | | -0.024 to 0.041 nA (tt, 85 C) | extracted core, `signoff run` (offset) |
| Integrator loop gain (DC) | 60 dB | 79.3 dB | 72.2 dB (ff, OUT at 1.4 V) | open copy with the extracted loads, `signoff run` (loop) |
| Phase margin, packet on and off | 55 deg | 78.4 deg | 71.8 deg (ff) | open copy with the extracted loads, `signoff run` (loop) |
| Cint x wt | 10 mS (plan) | 18.0 mS | 14.0 mS (ss) | open copy with the extracted loads, `signoff run` (loop) |
| Bias start-up error at 30 us | 2% | 0.0015% | 0.0023% (ss) | schematic, `signoff run` (startup) |
| Bias error 20 us after a supply dip | 2% (project row) | 0.0002% | 0.0002% (ss) | schematic, `signoff run` (rearm) |
| Standing current of the start-up | 1% of the bias (plan) | 0.27% | 0.28% (ff) | schematic, `signoff run` (rearm) |
| Packet growth, 10 uA against 10 nA | 0.1% (project row) | 0.075% | 0.080% (ss) | extracted core, `signoff run signoff/lakelight_core.toml` (core) |
| S_ref settling at the end of P1 | 0.01% (plan) | 0.0009% | 0.0041% (ss) | extracted core, `signoff run signoff/lakelight_core.toml` (core) |
| Packet kick at SUM, 10 uA | 56 mV (plan, missed) | 91 mV | 102 mV (ff) | extracted core, `signoff run signoff/lakelight_core.toml` (core) |
| SUM at the end of P2, 10 uA / 10 nA | none | -0.57 mV / -0.016 mV | -0.65 mV / -0.014 mV (ss) | extracted core, `signoff run signoff/lakelight_core.toml` (core) |
| SUM when S_fire opens in conversion, 8 uA / 1 uA | none | -0.46 mV / -0.070 mV | -0.53 mV / -0.077 mV (ss) | extracted core, `signoff run` (ratio) |
| CLK fall to D, controller path as kit cells | 3 ns | 0.73 ns | 1.27 ns (ss) | schematic, `signoff run` (fire_timing) |
| D settled before P2 moves | 1 ns | 4.4 ns | 3.6 ns (ff) | schematic, `signoff run` (fire_timing) |
| Decisions against OUT beyond 2 mV | 0 (project row) | 0 | 0 | extracted core, `signoff run` (ratio) |
| Core DRC (KLayout and Magic) and LVS | no error, match | | pass | layout, `signoff run signoff/lakelight_core.toml` |
| Core area | none | 37,416 um2 | | layout, `signoff run signoff/lakelight_core.toml` |

The core's bench biases VBP from a schematic copy of lakelight_bias, which
stays in the bench as a fixture, so the drawn core is the one block that the
row packet_growth judges.

The packet kick at SUM misses the plan's budget of 56 mV. OUT jumps with SUM
in the first nanosecond after S_fire closes, before the OTA pulls it back, so
the kick is larger than a held OUT would give, and up to two thirds of the
input pair's tail current is steered at the three corners (schematic, read
from the pair's drain currents in a hand run of the core bench). It does no
harm to the packet, whose charge depends only on where plate A starts and ends. SUM stays
between about -11 mV and +127 mV over the corners and crossings (extracted
core, `core` bench in CI and in `make crossings`), where no junction on it
conducts, it is back
within microvolts of its settled value by the end of P2, and the kick is the
same at 10 nA and 10 uA. The packet's growth over the range follows the SUM
lag (I_pd/Cint)/wt at the end of P2 on the schematic. On the extracted core
it is about 0.02 points higher, most likely from the 22 fF between plate A and
OUT that `signoff extract` finds in the layout.

The loop bench opens the loop on a copy of the core built from its schematic
cells, because OUT is one net inside the core. The copy carries the wiring
capacitance that the extracted core has on SUM, on OUT, between the two and on
plate A (lakelight/benches.py reads it from the extracted netlist, and the
bench prints it as `sum_load_ff`, `out_load_ff`, `sum_out_load_ff` and
`plate_load_ff`). The DC operating point is read on the extracted core itself.

Magic extracts every MIM capacitor with about 4.2% more capacitance than the
kit's device gives alone (doc/failures.rst), so the extracted Cint is about
41.7 pF and Cref about 2.6 pF (`signoff extract signoff/lakelight_core.toml`,
read from build/extracted/lakelight_core.spice). The ratio rows do not depend
on it.

One 250-cycle whole-circuit run with the extracted core takes about 11 CPU
minutes at each corner (`cpu_minutes_per_run` of the ratio bench in CI, where
16 ngspice runs share 8 cores). The schematic core took 3.9 minutes in CI
before it was drawn, with fewer runs sharing the cores. The extracted core
carries each finger as a device of its own. The last run of CI (`.ci/run` in a fresh clone with an empty HOME) took
26.1 minutes of wall time on 8 cores, and the run before it on the same
circuit 25.2 minutes.

The crossings of the specification's ranges, the late-decision case, the
brown-out on the whole circuit and three mismatch seeds on the ratio are
recorded in doc/crossings.rst. The real-number model, the linearity row, the
controller with its flow, and the datasheet are not built yet. signoff/pending
lists them with every other open row, and CI prints it.

## Use

On a fresh machine these two commands do all the set-up:

    make demo    # the whole circuit at tt: count, residue and reading at 8 uA and 1 uA, and their ratio
    make test    # build from source, signoff run on both configurations, pytest, then print signoff/pending

`make layout` draws the core into build/layout/lakelight_core.gds, and
`make plots` runs the ratio and loop benches at tt and writes the PNGs in
plots/. `make crossings` runs the block benches at the crossings and the
whole-circuit cases of doc/crossings.rst. It took 40 minutes on 8
cores and is not part of CI.

The project needs `signoff`, the sign-off command installed on these machines,
with ngspice, Magic, Netgen and KLayout for DRC, LVS and extraction, the sky130A
PDK under `PDK_ROOT`, and Python 3 with NumPy, matplotlib, the klayout module
and pytest. `make test` runs `signoff run` on signoff/lakelight_core.toml (the
drawn core: DRC, LVS, extraction and the packet_growth row) and on
signoff/lakelight.toml (every row of the specification). Only a last line of
SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is
SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: bias, OTA, DAC, core, comparator, phases, top level |
| benches/ | ngspice testbenches, one a row, and the controller's path as kit cells |
| layout/ | the klayout.db script that draws the core |
| lakelight/ | the residue-corrected measurement, the command benches and the demo |
| design/ | gm/ID tables, the plot scripts, and the configurations of the crossing runs |
| signoff/ | the two configurations, the locked limits, and the pending list |
| tests/ | pytest cases, their inputs, and planted faults |
| doc/ | design review, design failures, crossings |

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

The decision flop belongs to the conversion controller, whose routed path from
CLK to D must stay within 3 ns at the slow corner. Until the controller is
routed, the benches close DEC to D through that path built from kit cells
(benches/decision_path.spice): a clock input buffer, one clock-tree buffer,
sky130_fd_sc_hd__dfrtn_1 on the falling edge, and an output buffer.

## The drawn core

![Layout of lakelight_core](plots/lakelight_core_layout.png)

The core measures 162.5 um x 230.25 um (37,416 um2, the figure
lakelight_core.area_um2 of `signoff run signoff/lakelight_core.toml`). A 6 x 6 array of MIM
units of 24.85 um sets the width: 32 units form Cint on one SUM bottom plate
with their top plates joined on met4, the two Cref units sit on the centre
diagonal, and two dummies sit on the other diagonal, all four on a separate
VSS bottom plate. Plate A leaves the centre on met5 across two Cint units.
The transistors lie in a strip below the array. The OTA's input pair is a
cross-quad (AABB over BBAA) with a dummy finger at each end of each row, in its
own n-well with an n-tap ring, and the NMOS mirror is interdigitated ABBA.
The DAC's switches sit in a p-tap ring, and S_ref is an lvt pfet in its own
n-well on VREF. SUM runs up to the array as one met3 column with a VSS shield
on each side, and every switching line leaves the core on the far side. The
PNG is drawn from the built GDS by design/layout_plot.py.

The planted layout fault (tests/faults/pair_finger_on_vss.patch) puts the gate
of one input-pair finger on VSS, the other input, and must fail LVS.
