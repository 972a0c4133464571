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

All figures are from the schematic (no layout is drawn yet), from the command
named beside them. `signoff run` gives the worst value over the corners tt
(1.8 V, 27 C), ss (1.62 V, -40 C, resistors and MIM high) and ff (1.98 V, 85 C,
resistors and MIM low).

| Quantity | Limit | tt | Worst corner | Source and command |
|---|---|---|---|---|
| 8 uA to 1 uA ratio error, 250 cycles | 0.5% at tt, 1% every corner | 0.035% | 0.045% (ss) | schematic, `signoff run` (ratio) |
| Supply current at 8 uA | 500 uA at tt | 308 uA | | schematic, `signoff run` (ratio) |
| Offset at 85 C, 6 mismatch samples | 5 nA | | 0.028 nA (tt, 85 C; samples from -0.027 to 0.028) | schematic, `signoff run` (offset) |
| Integrator loop gain (DC) | 60 dB | 79.3 | 72.1 (ss, OUT at 1.4 V) | schematic, `signoff run` (loop) |
| Phase margin, packet on and off | 55 deg | 85.4 | 78.6 (ff) | schematic, `signoff run` (loop) |
| Cint x wt | 10 mS (design rule) | 18.6 | 13.8 (ss) | schematic, `signoff sim ... loop` |
| Bias start-up error at 30 us | 2% | 0.0012% | 0.0019% (ss) | schematic, `signoff run` (startup) |
| Cref settling at the end of P1 | 0.01% (design rule) | 0.00006% | 0.0020% (ss) | schematic, `signoff sim ... dac_settle` |
| CLK fall to D, controller path as kit cells | 3 ns | 0.74 ns | 1.28 ns (ss) | schematic, `signoff run` (fire_timing) |
| D settled before P2 moves | 1 ns | 4.4 ns | 3.6 ns (ff) | schematic, `signoff run` (fire_timing) |
| SUM when S_fire opens, 8 uA / 1 uA | none | -0.45 mV / -0.066 mV | | schematic, `signoff sim ... ratio` |

One 250-cycle whole-circuit run at tt takes 3.9 CPU minutes from settled
initial conditions (`cpu_minutes_per_run` of the ratio bench in `signoff run`,
with reltol = 1e-4). One run of CI (`.ci/run` in a fresh clone) took 9.9
minutes of wall time on 8 cores, of which `signoff run -j 4` took 9.2.

The real-number model, the linearity row, the controller with its flow, and the
drawn core are not built yet. signoff/pending lists them with every other open
row, and CI prints it.

## Use

On a fresh machine these two commands do all the set-up:

    make demo    # the whole circuit at tt: readings at 8 uA and 1 uA, and their ratio
    make test    # build from source, signoff run, pytest, then print signoff/pending

`make plots` runs the ratio and loop benches at tt and writes the PNGs in plots/.

The project needs `signoff`, the sign-off command installed on these machines,
with ngspice, the sky130A PDK under `PDK_ROOT`, Python 3 with NumPy, and
pytest. `make test` runs `signoff run signoff/lakelight.toml`. Only a last line
of SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict
is SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: bias, OTA, DAC, core, comparator, phases, top level |
| benches/ | ngspice testbenches, one a row, and the controller's path as kit cells |
| lakelight/ | the residue-corrected measurement and the whole-circuit command benches |
| design/ | gm/ID tables and the plot script |
| signoff/ | the configuration, the locked limits, and the pending list |
| tests/ | pytest cases, their inputs, and planted faults |
| doc/ | design review, design failures |

## Blocks

| Cell | Ports | Content |
|---|---|---|
| lakelight_bias | VDD VSS VBP | beta multiplier with a poly resistor and a latching start-up that turns itself off; a pfet W=4 L=1 at VBP carries 5.03 uA at tt (schematic, `signoff sim ... startup`, unit_ua) |
| lakelight_ota | VDD VSS INP INN OUT VBP | two-stage Miller OTA, ground-sensing pfet pair sized at gm/ID 15 from the tables of design/gmid.py, 280 uA at tt (schematic, `signoff sim ... ota`) |
| lakelight_dac | VDD VSS VREF SUM P1 P1B FIRE FIREB DUMP | Cref as two 1.25 pF MIM units, S_ref, the S_fire T-switch with its clamp, S_dump |
| lakelight_core | VDD VSS VBP VREF IN OUT P1 P1B FIRE FIREB DUMP | OTA, DAC and Cint (32 MIM units); the part to be drawn |
| lakelight_comparator | VDD VSS INP INN CLK Q | StrongARM with kickback cancellation and a NAND SR latch |
| lakelight_phases | VDD VSS CLK D P1 P1B FIRE FIREB DUMP | clock buffer, non-overlapping phases with poly RC delays, D gating, switch drivers |
| lakelight | VDD VSS VREF IN CLK DEC D | top level; DEC is the comparator's decision, D the controller's flopped decision |

The decision flop belongs to the conversion controller, whose routed path from
CLK to D must stay within 3 ns at the slow corner. Until the controller is
routed, the benches close DEC to D through that path built from kit cells
(benches/decision_path.spice): a clock input buffer, one clock-tree buffer,
sky130_fd_sc_hd__dfrtn_1 on the falling edge, and an output buffer.
