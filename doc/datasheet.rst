Lakelight datasheet
===================

Lakelight is the monitor-photodiode front end of a laser bias controller on
the SKY130 1.8 V MOS devices. It converts a photocurrent of 10 nA to 10 uA
into a count by charge balancing. The photodiode discharges a summing node
(SUM) that a two-stage Miller OTA holds at VSS through an 80 pF integrating
capacitor, and in every cycle of the 5 MHz clock a StrongARM comparator
decides whether a packet of Cref x VREF = 2.5 pC is returned to SUM. Over a
window of 65,536 cycles the conversion controller counts the packets, so the
reading rests on Cref x VREF and the clock period, not on a resistor, and
follows the MIM's corner (Limitations). The analog macro holds a
beta-multiplier bias with start-up, the core (OTA, charge-packet DAC and
Cint), the comparator and the phase generator, each drawn, and is assembled as
a hard macro of 174.24 um x 305.31 um with a LEF abstract. The controller is
synthesised and routed by the PDK's OpenROAD flow. A dual converter tracks a
second photodiode against the first, swapping the photodiodes between its two
channels (section Dual converter).

Every figure below names its source: the real-number model, the schematic, or
an extracted layout (a block alone, or the whole macro). The command that
made it is given with it. ``signoff run`` is the whole sign-off
in CI, and ``signoff sim CONFIG BENCH --corner C`` runs one bench.

Pins
----

Analog macro ``lakelight`` (spice/lakelight.spice, drawn by layout/lakelight.py).
Every pin sits on the bottom edge of the macro (y = 0), at the x of its
centre in the table, and is 0.6 um wide on met3 or a ring segment on met4:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Metal, x
     - Function
   * - VSS
     - supply
     - met4, 11.28 to 27.5 um (the outer ring)
     - ground and the virtual ground of SUM
   * - VDD
     - supply
     - met4, 28.5 to 32.5 um (the inner ring, through a gap in the outer)
     - 1.62 to 1.98 V
   * - CLK
     - in
     - met3, 58.49 um
     - 5 MHz conversion clock; the comparator decides at the rising edge and
       P2 occupies the low half
   * - DEC
     - out
     - met3, 89.44 um
     - the comparator's latched decision, to the controller's ``decision``
   * - VREF
     - in
     - met3, 92.54 um
     - 1.0 V packet reference from the board; every cycle draws the same
       2.5 pC from it, whatever the light
   * - IN
     - in
     - met3, 105.34 um
     - photodiode cathode side; the photocurrent flows out of SUM. The line
       runs straight up into the core's SUM column with VSS on met3 on both
       sides and on met2 below
   * - D
     - in
     - met3, 122.84 um
     - the controller's ``fire``, which steers the packet of the current P2

Conversion controller ``lakelight_controller`` (rtl/lakelight_controller.sv):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - 5 MHz conversion clock
   * - rst_n
     - in
     - 1
     - reset, active low, asserted asynchronously and released in step with
       the falling clock edge; fire and every output are 0 during reset
   * - decision
     - in
     - 1
     - DEC from the analog macro
   * - fire
     - out
     - 1
     - the decision flop, captured at the falling edge, to D of the macro
   * - count
     - out
     - 16
     - packets counted over the last complete window of 65,536 cycles,
       saturating at 65,535
   * - valid
     - out
     - 1
     - one-cycle strobe when count is loaded, from the second window after
       reset
   * - overrange
     - out
     - 1
     - a run of more than 16 fire cycles touched the last window (the run
       counted across windows), or its count saturated

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 5 MHz, 1 ns edges from a 50 Ohm source
   * - VREF
     - 1.0 V through 10 Ohm with 100 nF off chip
   * - Input
     - 10 nA to 10 uA (full scale 12.5 uA at one packet a cycle)
   * - Photodiode
     - 1 pF with a 1 GOhm shunt
   * - Reset
     - rst_n low for at least two clock cycles

The sign-off corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and
MIM high) and ff (1.98 V, 85 C, resistors and MIM low). The crossings of
these ranges were run once outside CI and are reported in doc/crossings.rst.

Characteristics
---------------

The figures come from ``signoff run signoff/lakelight.toml`` in CI at the
three corners, unless the command names another configuration or a
``signoff sim`` run. Bench names are given in the last column. "Extracted
macro" means the whole converter as Magic's flat extraction of the drawn
macro, with each device's fingers merged, and the controller's routed
decision path as kit cells. "Extracted bias", "extracted core" and so on name
one drawn block's own extraction. "Extracted loads" is the loop's schematic
copy carrying the core's extracted wiring. The worst value is the one
nearest its limit, with its corner.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 18 12 10

   * - Figure
     - Limit
     - Typical (tt)
     - Worst
     - Source
     - Bench
   * - 8 uA to 1 uA ratio error, 250 cycles, counts plus residue
     - 0.5% at tt, 1% at every corner
     - 0.033%
     - 0.036% (ss)
     - extracted macro
     - ``ratio``
   * - Supply current in conversion at 8 uA
     - 500 uA at tt
     - 211 uA
     - 320 uA (ff, no limit)
     - extracted macro
     - ``ratio``
   * - Offset at 85 C: intercept of the 100 nA and 1 uA readings, 200 cycles each, 6 mismatch samples
     - 5 nA (stretch 1 nA)
     - 
     - -0.050 to 0.041 nA
     - extracted macro, mismatch
     - ``offset``
   * - Integrator loop gain at DC, packet connected and not, OUT at 0.6, 1.0 and 1.4 V
     - 60 dB
     - 79.4 dB
     - 76.4 dB (ff, OUT at 0.6 V)
     - extracted loads
     - ``loop``
   * - Phase margin, packet connected and not
     - 55 deg
     - 77.1 deg
     - 69.5 deg (ff, packet not connected)
     - extracted loads
     - ``loop``
   * - Bias start-up error 20 us after a 10 us supply ramp
     - 2%
     - 0.00005%
     - 0.00005% (tt)
     - extracted bias
     - ``startup``
   * - INL in % of 10 uA, 10 nA to 10 uA, 65,536-cycle windows, endpoint fit
     - 0.1% (stretch 0.03%)
     - 0.0097%
     - 0.0124% (ss)
     - model
     - ``linearity``
   * - Model against transistors on the 8:1 ratio
     - 0.5%
     - 0.0051%
     - 0.0051% (tt)
     - model and extracted macro
     - ``ratio``
   * - Model's ratio error less the transistors' (project row)
     - 0.01 points
     - 0.0051
     - 0.0051 (tt)
     - model and extracted macro
     - ``ratio``
   * - Controller bench, failed checks
     - 0
     - 0
     - 
     - Icarus
     - ``logic``
   * - Controller outputs unknown after reset
     - 0
     - 0
     - 
     - Icarus
     - ``logic``
   * - Controller setup slack, 5% derate, slow and fast
     - 0 ns
     - 
     - 0.614 ns (slow), 1.776 ns (fast)
     - routed
     - ``flow``
   * - Controller hold slack, 5% derate, slow and fast
     - 0 ns
     - 
     - 0.214 ns (slow), 0.160 ns (fast)
     - routed
     - ``flow``
   * - Detailed-route violations
     - 0
     - 0
     - 
     - routed
     - ``flow``
   * - Bias error 20 us after a supply dip to 0, 0.4 or 0.8 V (project row)
     - 2%
     - 0%
     - 0.00003% (ff)
     - extracted bias
     - ``rearm``
   * - CLK fall to D through the routed decision path, kit cells from their SPICE netlist (project row)
     - 3 ns
     - 1.06 ns
     - 1.73 ns (ss)
     - extracted macro
     - ``ratio``
   * - D settled before FIREB or DUMP moves, the same (project row)
     - 1 ns
     - 5.05 ns
     - 4.05 ns (ff)
     - extracted macro
     - ``ratio``
   * - CLK fall to D, kit cells extracted from their layout (project row)
     - 3 ns
     - 1.37 ns
     - 2.31 ns (ss)
     - extracted macro
     - ``macro`` (lakelight_macro.toml)
   * - D settled before FIREB or DUMP moves, the same (project row)
     - 1 ns
     - 4.74 ns
     - 3.84 ns (ff)
     - extracted macro
     - ``macro`` (lakelight_macro.toml)
   * - 8 uA to 1 uA ratio error over 30 cycles (project row)
     - 1%
     - 0.0046%
     - 0.089% (ss)
     - extracted macro
     - ``macro`` (lakelight_macro.toml)
   * - Bias start-up error, the drawn bias alone (project row)
     - 2%
     - 0.00005%
     - 0.00005% (tt)
     - extracted bias
     - ``startup`` (lakelight_bias.toml)
   * - Comparator decision errors at steps down to 0.2 mV, INP from 1 kOhm and 3.5 pF (project row)
     - 0
     - 0
     - 0
     - extracted comparator
     - ``comparator`` (lakelight_comparator.toml)
   * - Non-overlap of the phases, outputs loaded with 100 fF (project row)
     - 2 ns
     - 7.75 ns
     - 7.30 ns (ss)
     - extracted phases
     - ``phases`` (lakelight_phases.toml)
   * - Decisions against OUT beyond 2 mV in the ratio runs (project row)
     - 0
     - 0
     - 0
     - extracted macro
     - ``ratio``
   * - Packet growth, OUT step at 10 uA against 10 nA (project row)
     - 0.1%
     - 0.048%
     - 0.056% (ss)
     - extracted core, Magic's netlist
     - ``core`` (lakelight_core.toml)
   * - Packet at 10 nA (project row, tt alone)
     - 2.5 pC within 1%
     - 2.498 pC
     - 2.788 pC (ss), 2.224 pC (ff), not judged
     - extracted core, Magic's netlist
     - ``core`` (lakelight_core.toml)
   * - Committed routed path equal to the flow's (project row)
     - 0
     - 0
     - 
     - routed
     - ``flow``
   * - Cint x wt, packet connected
     - 16 mS (plan)
     - 24.2 mS
     - 18.3 mS (ss)
     - extracted loads
     - ``loop``
   * - S_ref settling at the end of P1
     - 0.01% (plan)
     - 0.00007%
     - 0.0017% (ss)
     - extracted, Magic's netlist
     - ``core``
   * - Packet kick at SUM at 10 uA
     - 56 mV (plan, missed)
     - 126 mV
     - 140 mV (ff)
     - extracted, Magic's netlist
     - ``core``
   * - SUM when S_fire opens, 8 uA and 1 uA
     - none
     - -0.38 and -0.064 mV
     - -0.45 and -0.100 mV (ss)
     - extracted macro
     - ``ratio``
   * - Noise in a 65,536-cycle window at 10 uA
     - none
     - 0.048 counts rms
     - 0.055 counts rms (ff)
     - estimate from .noise
     - ``signoff sim ... noise``
   * - DRC (KLayout and Magic) and LVS of every drawn block and of the macro
     - no error, match
     - pass
     - 
     - layout
     - ``signoff run`` on each configuration of kind analog
   * - LEF abstract of the macro against its layout
     - signoff's lef check
     - pass
     - 
     - layout
     - ``signoff run`` on lakelight_macro.toml
   * - Macro area
     - 0.06 mm2 (plan)
     - 53,197 um2
     - 
     - layout
     - ``signoff run`` on lakelight_macro.toml

Curves
------

.. figure:: ../plots/inl_model.png

   INL of the model over the range at the three corners, 65,536-cycle
   windows, endpoint fit of the count (model, ``signoff sim
   signoff/lakelight.toml linearity --corner tt,ss,ff``). The bow is the
   packet's growth with input current: SUM lags the integrator's ramp by
   (I_pd/Cint)/wt when S_fire opens, and plate A's 0.6 fF of coupling to OUT
   carries OUT's ramp into the packet.

.. figure:: ../plots/conversion_tt.png

   OUT and D over 30 cycles at 1 uA and 8 uA at tt (extracted macro, ``make
   demo``).

.. figure:: ../plots/loop_ff.png

   Loop gain of the integrator at ff, the sign-off corner with the least
   phase margin, with the packet connected and not (extracted loads on a
   schematic copy, ``signoff sim signoff/lakelight.toml loop --corner ff``).

.. figure:: ../plots/startup_tt.png

   Bias current after a 10 us supply ramp at tt (extracted bias with the OTA
   as load, ``signoff sim signoff/lakelight.toml startup --corner tt``).

``make plots`` runs these benches and writes the PNGs.

Conversion
----------

OUT rises by I_pd T/Cint in each cycle (24 mV at 10 uA), and a packet lowers
it by Cref VREF/Cint (30.0 mV with the extracted capacitors). The comparator
fires a packet whenever OUT is above VREF at the rising edge, so OUT stays
within about 70 mV of VREF over the whole range and the OTA's output stage
works at one point. The count of a window is I_pd T 65,536 / Q_pkt, about
5,240 counts per uA at tt (52,409 at 10 uA in the model, linearity bench).
Note that the extracted Cref and Cint are both about 4% above the kit's device values,
because Magic counts the coupling of met4 over met3 once more over each MIM
(doc/failures.rst). That moves the count's gain in simulation, not its
linearity.

The transistor benches read a window as the packet count plus the residue
(OUT_end - OUT_start) divided by the OUT step of one packet, both measured in
the same waveform (lakelight/measure.py). That reading resolves a fraction
of a packet in the 250-cycle ratio runs, where the count alone would be
quantised to one.

Integrator OTA
--------------

The OTA (spice/lakelight_ota.spice) is a two-stage Miller amplifier. A PMOS
pair of 80 um by 1 um at 23 uA a side (tt) drives an NMOS mirror, and the second
stage is the NMOS XM6 against the PMOS source XM7. XM7 takes its gate from a
diode of its own (XM11), which one VBP unit feeds through an NMOS 1:1
mirror, so XM7 runs at 0.21 uA/um, well below the bias unit's density, and
keeps its saturation voltage under 0.12 V where OUT sits at 1.4 V at ff,
1.62 V, 85 C. XM6 runs at the current density of the mirror's XM4, which
keeps the systematic offset at zero and node first small. The OTA's own
diode also takes XM7's gate off the VBP line that both channels of the dual
share.

.. list-table:: OTA devices (currents from the operating point below)
   :header-rows: 1

   * - Device
     - Size
     - Current at tt
   * - XM5, tail
     - 10 units of 4/1 um
     - 46 uA
   * - XM1, XM2, input pair
     - 80/1 um, 4 fingers, common-centroid
     - 23 uA each, gm/ID 15.3
   * - XM3, XM4, mirror
     - 8/1 um, 2 fingers, interdigitated
     - 23 uA each
   * - XM6, second stage
     - 38.4/1 um, 8 fingers
     - 121 uA, gm 1.44 mS
   * - XM7, output source
     - 576/1 um, 72 fingers of 8 um
     - 121 uA, gm 1.89 mS
   * - XM11, XM7's diode; XM8 to XM10, its feed
     - 24/1 um, 3 fingers of 8 um; one VBP unit; 2/1 um
     - 5 uA
   * - Rz
     - res_high_po 0.69/6 um
     - 3.35 kOhm
   * - Cc
     - MIM 23 x 23 um
     - about 1.1 pF

Cint is 80 pF, 32 stacked pairs of 1.25 pF units: a cap_mim_m3_1 between
OUT's metal3 plate and SUM's metal4 plate, and over it a cap_mim_m3_2
between that metal4 plate and OUT's metal5 plate. SUM is the middle node, so
the plate that drives it shields it on both sides and the bottom plate's
substrate capacitance (about 0.5 pF) hangs on OUT. The stack keeps the
array's footprint. The OTA's current buys wt against SUM's fixed load (the
photodiode, Cref during P2 and the input pair), while the converter needs
the product Cint x wt, so the doubled Cint lets wt and both stages' currents
halve.

Estimated poles at tt, from the hand expressions below with the device gm
and capacitances of an ngspice operating point of the schematic OTA on the
schematic bias, a scratch run outside the project, which also gave the
currents of the device table. The measured loop is in the characteristics
table and the figure below.

.. list-table::
   :header-rows: 1

   * - Pole or zero
     - Expression
     - Packet on
     - Packet off
   * - Unity gain of the OTA
     - gm1/Cc
     - 52 MHz
     - 52 MHz
   * - Output pole
     - gm6 Cc/(C1 CL + Cc (C1 + CL)), CL = 4.4 or 2.0 pF
     - 40 MHz
     - 84 MHz
   * - Nulling zero, left half plane
     - 1/(Cc (Rz - 1/gm6))
     - 56 MHz
     - 56 MHz
   * - Node first with Rz
     - 1/(Rz C1), C1 = 0.26 pF
     - 183 MHz
     - 183 MHz
   * - Mirror
     - gm3/C_mirror, C_mirror about 0.2 pF
     - 230 MHz
     - 230 MHz
   * - XM7's gate, a bias node reached through XM7's gate-drain capacitance
     - gm11/(Cgg7 + Cgg11) = 80 uS/2.6 pF
     - 4.8 MHz
     - 4.8 MHz

.. list-table:: Budgets of the OTA at the dual's budget
   :header-rows: 1
   :widths: 30 14 26 30

   * - Quantity
     - Budget
     - Reached
     - Run and view
   * - Dual supply current at tt, both channels at 8 uA
     - 460 uA
     - 402.7 uA (ff 611.5 uA); one converter 210.9 uA (ff 320.0 uA)
     - ``dual`` and ``ratio``, extracted blocks and macro, the dual's swap block and top-level wiring as schematic
   * - OTA current with its diode, one channel
     - 200 uA at tt
     - 180.5 uA (ss 116, ff 274)
     - ``ota``, schematic
   * - Cint
     - 80 pF, stacked
     - 83.5 pF from the ramp at tt, with 3.4 pF of wiring between the plates
     - ``ratio`` model parameters, extracted macro
   * - Cint x wt, packet on, corners and crossings
     - 16 mS
     - 18.3 mS (ss); 18.6 mS at ff, 1.98 V, 85 C, R and C high. From SUM's
       lag at 8 uA in conversion, 8 uA/V_SUM: 21.1 mS (tt), 17.7 mS (ss),
       27.8 mS (ff)
     - ``loop``, extracted loads; ``ratio``, extracted macro
   * - Integrator DC gain, OUT at 0.6, 1.0 and 1.4 V, corners and crossings
     - 66 dB
     - 76.4 dB (ff, OUT at 0.6 V); 70.1 dB at ff, 1.62 V, 85 C, OUT at 1.4 V
     - ``loop``, extracted loads
   * - XM7's saturation voltage at ff, 1.62 V, 85 C, OUT at 1.4 V
     - 0.12 V
     - 0.111 V, with 0.22 V across it
     - ``loop``, schematic copy
   * - Phase margin, packet on and off, corners and crossings
     - 60 deg
     - 69.5 deg (ff, packet off); 67.8 deg at ss, 1.62 V, -40 C, R and C low
     - ``loop``, extracted loads
   * - Packet kick at SUM at 10 uA
     - 56 mV
     - 105 to 140 mV at the corners, 85 to 172 mV at the crossings (missed)
     - ``core``, extracted core
   * - Packet into a held virtual ground
     - 2.5 pC within 1% at tt
     - 2.498 pC (ss 2.788, ff 2.224, from the MIM's corners)
     - ``core``, extracted core
   * - INL of the model, worst corner
     - 0.022% (aim 0.015%)
     - 0.0124% (ss)
     - ``linearity``, model
   * - 8:1 ratio error on the extracted macro, worst corner
     - 0.056%
     - 0.0355% (ss); tt 0.0331%, ff 0.0253%
     - ``ratio``, extracted macro (``make compare``)
   * - Macro area
     - 0.06 mm2
     - 53,197 um2
     - ``signoff run`` on lakelight_macro.toml

The corner figures come from ``signoff run`` in CI (the ``ota`` bench's
current from ``signoff sim signoff/lakelight.toml ota --corner tt,ss,ff``),
the crossings from ``make crossings``, and the macro's ratio at each corner
also from ``make compare``. The kick is
larger than with the 40 pF core (76 to 127 mV). When S_fire closes, Cref's
charge arrives within a few ns, and at that instant Cint is in series with
OUT's own capacitance, so its size barely counts. The OTA answers at about
half the former wt. The packet depends only on where plate A starts and
ends, and SUM settles within microvolts by the end of P2, so the budget is
left open (signoff/pending).

Real-number model
-----------------

model/lakelight_model.sv updates the converter once a cycle, at the
comparator's edge. SUM is on the OTA's inverting input, so when S_fire opens

.. code-block:: text

   V_SUM[n] = V_os - (OUT[n] - VREF)/A0 - (I_pd/Cint)/wt
   Q_pkt[n] = Q0 (VREF - V_SUM[n])/VREF + C_ao I_pd T_ramp/Cint
   OUT[n+1] = OUT[n] + (I_pd T + I_leak T - D[n] Q_pkt[n])/Cint
   D[n+1]   = (OUT[n+1] > VREF + V_os,cmp), taken by the controller's flop

OUT moves at most the OTA's slew rate times the settling time of P2, and it
stops at the OTA's output swing. The charge that Cint then cannot take stays
on SUM, which follows it down until its junctions clamp it, and the charge
beyond the clamp is lost, as in the circuit. The second term of Q_pkt is the
charge that plate A's coupling C_ao to OUT picks up while OUT ramps between
the opening of S_ref and that of S_fire (T_ramp, about 100 ns).

Each bench that uses the model takes its parameters from block runs at its
own corner and sample (lakelight/model.py): Q0 and Cint from a transient of
the core with four packets and a 2 uA ramp, A0 and wt from the loop deck's
open copy with the packet connected, V_os from the loop deck's operating
point, the comparator's offset from a 0.25 mV staircase, I_leak from an
operating point with SUM held at VSS, the slew rate from a follower step, the
output swing from an open-loop sweep, the clamp from the core with 100 uA in,
and C_ao from the extracted netlist.

.. list-table:: Model parameters from the block runs of the ratio bench (extracted blocks, ``signoff run`` in CI)
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - Q0, packet into a held virtual ground
     - 2.500 pC
     - 2.790 pC
     - 2.225 pC
   * - Cint, from the ramp
     - 83.46 pF
     - 93.34 pF
     - 74.12 pF
   * - A0
     - 80.9 dB
     - 83.1 dB
     - 78.1 dB
   * - wt
     - 303 rad/us
     - 228 rad/us
     - 418 rad/us
   * - V_os of the OTA
     - -0.006 mV
     - -0.034 mV
     - 0.034 mV
   * - V_os of the comparator
     - -0.12 mV
     - -0.12 mV
     - -0.12 mV
   * - I_leak into SUM
     - under 1 fA
     - under 1 fA
     - -3.6 fA
   * - Slew rate of OUT
     - 21.1 V/us
     - 13.5 V/us
     - 33.5 V/us
   * - OUT swing
     - 0.021 to 1.800 V
     - 0.009 to 1.620 V
     - 0.042 to 1.980 V
   * - SUM clamp at 100 uA
     - -0.401 V
     - -0.537 V
     - -0.388 V
   * - C_ao, plate A to OUT
     - 0.63 fF
     - 0.63 fF
     - 0.63 fF
   * - T_ramp, S_ref open to S_fire open
     - 99.8 ns
     - 99.6 ns
     - 99.9 ns
   * - P2 settling time, FIRE high
     - 86.8 ns
     - 84.8 ns
     - 88.4 ns

The model is held to the transistors on the 8 uA to 1 uA ratio (row
model_agreement, 0.5%) and on the ratio's error (project row model_error,
0.01 percentage points), because the ratio alone cannot see a model that
lacks the tracking term. The planted fault tests/faults/model_without_tracking.patch
drops the term and must fail model_error.

.. list-table:: The model beside the extracted macro, 8 uA and 1 uA over 250 cycles (``signoff run`` in CI, ratio bench)
   :header-rows: 1

   * - 
     - tt
     - ss
     - ff
   * - Transistors: ratio error (signed)
     - -0.0331%
     - -0.0355%
     - -0.0253%
   * - Model: ratio error (signed)
     - -0.0280%
     - -0.0330%
     - -0.0230%
   * - model_diff_pct
     - 0.0051%
     - 0.0025%
     - 0.0023%
   * - model_error_diff_points
     - 0.0051
     - 0.0025
     - 0.0023
   * - SUM when S_fire opens at 8 uA, transistors
     - -0.379 mV
     - -0.452 mV
     - -0.287 mV
   * - (I_pd/Cint)/wt at 8 uA, model
     - -0.316 mV
     - -0.375 mV
     - -0.258 mV

Overload
--------

Beyond full scale the count saturates and overrange is raised. A short
overload is harder: at 100 uA OUT climbs about 0.21 V a cycle and reaches its
rail in about four cycles, SUM is then pulled toward its junctions, and the
charge beyond their clamp enters uncounted. The run of fire cycles that the
burst leaves is its length plus about 47 cycles of recovery at tt, so the
controller raises overrange after more than 16 cycles in a row, counted
across windows. Inside the range a run is at most about 10 cycles (density
0.899 at 10 uA at ff).

.. list-table:: 100 uA bursts on 1 uA at tt, from cycle 50 of a 250-cycle window (``signoff sim design/crossings.toml burst --corner tt``, ``make crossings``, outside CI)
   :header-rows: 1

   * - Burst
     - Packets for the input charge
     - Packets, extracted macro with the routed decision path
     - Packets, model
     - Longest run, whole circuit
     - Longest run, model
   * - 8 cycles
     - 83.4
     - 71
     - 65
     - 55
     - 49
   * - 12 cycles
     - 115.0
     - 75
     - 68
     - 60
     - 53

The 80 pF Cint holds twice the charge of the 40 pF one before OUT rails, so
the 8-cycle burst loses 15% of its charge (it lost about half before) and the
12-cycle burst 35%. Both leave a run of more than 16 cycles, so the
controller flags the window. The model now counts 6 to 7 packets fewer than
the transistors and ends its run 6 to 7 cycles sooner, which was not traced
(signoff/pending model_overload). The controller's bench repeats both bursts
on the model in every CI run.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise below is an estimate from ``.noise`` (benches/noise.sp)
and is not in any transient figure. The integrated noise at SUM of the closed
integrator with the packet connected, from 1 kHz to 1 GHz, is sampled onto
Cref when S_fire opens, and kT/C of Cref is added for each of the two switch
openings. Each packet then carries a random error, and a 65,536-cycle window
at 10 uA (about 52,400 packets) sums them.

.. list-table:: Noise estimate (``signoff sim signoff/lakelight.toml noise --corner tt,ss,ff``, extracted bias and core with the OTA at the dual's budget)
   :header-rows: 1

   * - Corner
     - SUM, rms, 1 kHz to 1 GHz
     - kT/C of Cref
     - Per packet
     - Window of 65,536 cycles at 10 uA
   * - tt
     - 200 uV
     - 40.7 uV
     - 208 ppm
     - 0.048 counts rms
   * - ss
     - 164 uV
     - 35.9 uV
     - 172 ppm
     - 0.039 counts rms
   * - ff
     - 231 uV
     - 44.5 uV
     - 240 ppm
     - 0.055 counts rms

The estimate is far below the count's quantisation of one count, which is
0.002% of 10 uA.

Controller
----------

The decision flop takes DEC at the falling clock edge and drives fire through
its own kit buffer (fire_buffer), while the counter takes the decision through
another (count_buffer), so the load on the fire path does not depend on the
counter's placement. rst_n clears a two-flop synchroniser on the falling edge
asynchronously, and its output releases every register. The 16-bit counter
counts fire cycles over windows of exactly 65,536 cycles. At each window end
it loads count and overrange and strobes valid, except after the first window
after reset, which still repays the charge drawn while the loop was held. A
run of fire cycles still open at a window's end counts against that window
too, so its count, valid and overrange wait until the run ends or passes 16
cycles, at most 17 cycles after the boundary, and a run that passes 16 flags
every window it touched. An overload that ends just before a window
boundary therefore flags the window that lost the charge, not only the next
one.

.. list-table:: Controller verification (``signoff run``, benches ``logic`` and ``flow``)
   :header-rows: 1

   * - Check
     - Result
   * - Self-checking Icarus bench with the model: windows at 10 nA, 100 nA, 1 uA, 5 uA and 10 uA, saturation at 13 uA, the half-window overload, 100 uA bursts of 8 and 12 cycles, an 8-cycle burst that ends 2 cycles before a window's end, runs of 16 and 17 cycles inside a window and across its end, the first window after reset, and resets released just before and after both clock edges
     - 243 checks, 0 failures
   * - Reset test: outputs that are X or Z at 110 checkpoints after rst_n falls and after it rises
     - 0 unknown
   * - Setup slack with 5% derate, ss_n40C_1v60 / ff_n40C_1v95
     - 0.614 ns / 1.776 ns (the fire bound is the worst path)
   * - Hold slack with 5% derate, slow / fast
     - 0.214 ns / 0.160 ns (removal at the counter registers)
   * - Recovery slack, slow / fast
     - 81.31 ns / 80.54 ns
   * - Detailed-route violations
     - 0
   * - Die
     - 95.4 um x 95.4 um, 77 flip-flops

The controller goes through the PDK's stock OpenROAD flow for sky130hd
(flow/run.sh, flow/config.mk), repaired at ss_n40C_1v60 and ff_n40C_1v95 in
one run, and is then timed again at each corner on its own with a 5%
derate and parasitics extracted with the kit's maximum (slow) and minimum
(fast) rules. The clock tree is limited to clkbuf_2 and clkbuf_4, because the
clock branch of the decision flop is simulated in the whole-circuit benches.

The SDC (flow/lakelight_controller.sdc) sets a 200 ns clock with a 1 ns
transition, a load of 25 fF on fire, and a bound on clk fall to fire at each
library corner. The 25 fF is the D pin of the schematic phase generator,
11.1 fF at tt from an ngspice charge measurement, plus 14 fF of route. The drawn
macro's D pin is larger than the schematic's, so the 25 fF understates fire's
load. The bound comes from the rows fire_margin and fire_delay, converted to
the timer's scale by the ratio of the routed path's delay in OpenSTA (the
``flow`` bench) to its delay in ngspice on the extracted macro with the kit's
cells extracted from their layout (the ``macro`` bench of
lakelight_macro.toml):

.. list-table::
   :header-rows: 1

   * -
     - ss_n40C_1v60
     - ff_n40C_1v95
   * - CLK fall to D in ngspice through the routed path
     - 2.314 ns
     - 0.997 ns
   * - D settled before P2 moves, in ngspice
     - 6.649 ns
     - 3.839 ns
   * - fire path in OpenSTA before the derate
     - 2.549 ns
     - 0.918 ns
   * - ratio, OpenSTA to ngspice
     - 1.102
     - 0.921
   * - allowed by fire_margin, in OpenSTA
     - 8.77 ns
     - 3.53 ns
   * - allowed by fire_delay (3 ns), in OpenSTA
     - 3.30 ns
     - 2.76 ns
   * - bound in the SDC
     - 3.29 ns
     - 2.74 ns

The tighter row, fire_delay, sets the bound at both corners. It was set from
a run of the macro before its blocks were final (2.352 ns and 1.013 ns), so
it is 0.01 to 0.02 ns tighter than the table allows. The table is from the
CI run after the controller's channel logic moved into its own module
(rtl/lakelight_channel.sv), which routed the path again.

The routed decision path (the clock buffers of the decision flop's branch,
the DEC input buffer, the flop, fire_buffer and count_buffer, with their
extracted wiring) is written by flow/decision_path.py into
benches/decision_path.spice, which every whole-circuit bench includes. The
flow bench writes it again from its own run, and the project row
routed_path_current fails if the committed file differs. The reset
synchroniser is left out of that path, and the benches drive the flop's reset
buffer from RST_N.

Dual converter
--------------

The dual converter ``lakelight_dual`` (spice/lakelight_dual.spice) tracks a
second photodiode against the first, for example a shielded one whose dark
current follows the monitor's over temperature, so that the laser controller
can read their difference. It shares the bias, VREF and CLK, and repeats the
core, the comparator and the phases. Between the photodiodes and the two
summing nodes sits the swap block ``lakelight_swap``, which connects
photodiode A to channel A and B to B, or crosses them. The dual controller
crosses the photodiodes at every window boundary in swap mode, so each
photodiode's reading passes through both channels and their gain mismatch
cancels. The dual is simulated from the drawn blocks' extractions, with the
swap block and the top-level wiring as a schematic (the wiring as estimated
loads of 10 to 60 fF). It is not drawn as a macro yet.

.. list-table:: Pins of ``lakelight_dual``
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - as for ``lakelight``
   * - VREF
     - in
     - 1.0 V packet reference, shared; each channel draws 2.5 pC from it in
       every cycle
   * - INA, INB
     - in
     - photodiodes A and B, each 10 nA to 10 uA out of the pin
   * - CLK
     - in
     - 5 MHz conversion clock, shared
   * - SWAP
     - in
     - from the dual controller's ``swap``: low connects INA to channel A and
       INB to channel B, high crosses them
   * - DECA, DECB
     - out
     - each comparator's latched decision, to ``decision_a`` and
       ``decision_b``
   * - DA, DB
     - in
     - each channel's flopped decision, from ``fire_a`` and ``fire_b``

Swap block
~~~~~~~~~~

Each of the four paths is a T-switch like S_fire: two nfets in series, whose
middle node an nfet clamps to VSS while the path is open. Inside the range
both photodiodes and both summing nodes sit at VSS, so an open path sees no
voltage and leaks nothing. An overloaded channel pulls its summing node to
about -0.4 V and down to its junctions at about -0.7 V. The open paths that
touch it then draw from VSS through their clamped middle node, never from the
other channel (design review XR2). Break-before-make logic opens the old pair
and closes its clamps before the new pair closes, in both directions.
The photodiode floats during the break and hands its charge to the new
summing node. The switches are 0.42 um wide, for the least channel charge and
junction on SUM; their 4.6 kOhm at tt lifts a photodiode at 10 uA by 46 mV,
which loses 46 pA (5 ppm) through its shunt.

.. list-table:: Swap block alone (schematic, ``swap`` bench in ``signoff run`` in CI, each summing node held by an ideal integrator of the bench)
   :header-rows: 1

   * - Figure
     - Limit (plan)
     - tt
     - ss
     - ff
   * - Break between the old pair's gates falling and the new pair's rising
     - 1 ns
     - 1.78 ns
     - 2.74 ns
     - 1.71 ns
   * - Old pair's clamps closed before the new pair's gates rise
     - 1 ns
     - 1.67 ns
     - 2.56 ns
     - 1.63 ns
   * - Resistance of a closed path at 10 uA
     - 100 kOhm
     - 4.59 kOhm
     - 5.07 kOhm
     - 4.21 kOhm
   * - Current drawn from B's summing node, A's at -0.4 V (15 uA) and -0.6 V (100 uA)
     - 20 pA
     - 0.002 pA
     - 0.004 pA
     - 0.71 pA
   * - Leakage into a summing node, idle
     - 10 pA
     - 0.04 pA
     - 0.29 pA
     - 0.31 pA
   * - Charge a photodiode loses over a swap and back at 10 uA, share of one cycle's charge
     - 0.01%
     - 0.0007%
     - 0.0023%
     - 0.0020%
   * - Capacitance added to a summing node
     - 10 fF
     - 4.5 fF
     - 4.8 fF
     - 4.3 fF

At the four crossings of doc/crossings.rst the break is at least 1.57 ns (ff,
1.62 V, 85 C) and the current drawn from B at most 0.90 pA. With 4.6 kOhm in
series with the photodiode's 1 pF, the integrator's phase margin rises from
78 to 92 degrees at tt (71.6 to 90.7 at ff), because the photodiode no longer
loads SUM at the loop's crossover, and the gain is unchanged. That was a
single run of the loop deck with the series path added by hand at tt, ss and
ff, outside CI.

Modes
~~~~~

The dual controller (rtl/lakelight_dual_controller.sv) holds two instances
of the single controller's channel logic (rtl/lakelight_channel.sv: the
decision flop with its fire and count buffers, the window count, the run of
fire cycles and the hold of XR3), a common window timer and the pairing
logic. ``window`` sets 2^10, 2^12, 2^14 or 2^16 cycles, so the laser loop
can read faster than once in 13 ms. count_a and count_b are each
photodiode's count over the last pair of equal windows, in both modes, so
their scale does not change with swap_en. With swap_en low each photodiode
stays in its own channel. With swap_en high the pair's first window is
straight and its second crossed, and count_a is channel A's count in the
first window plus channel B's in the second.

swap is a flop on the rising edge. It moves at the rising edge before the
falling edge at which the counters close a window, in the high half of the
clock, when no packet moves, so the charge of each cycle goes to the channel
that counts it. The window after reset, and the window after any change of
``window`` or ``swap_en``, belongs to no pair, since the first still repays
the charge drawn while the loop was held. A change is taken only at a pair's
end, so a pair is always two equal windows, and valid marks complete pairs
only (design review XR1). A run of fire cycles still open at a window's end
counts against the window where it began: the pair's outputs wait until the
run ends or passes 16 cycles, and a run that passes 16 flags the photodiode
of every window that it touched (XR3). The integrator's residue at a swap,
under one packet, is handed to the other photodiode, which limits a pair to
about one count.

.. list-table:: Ports of ``lakelight_dual_controller``
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - 5 MHz conversion clock
   * - rst_n
     - in
     - 1
     - reset, active low, asserted asynchronously and released in step with
       the falling edge; every output is 0 during reset
   * - decision_a, decision_b
     - in
     - 1
     - DECA and DECB
   * - swap_en
     - in
     - 1
     - swap mode, taken at a pair's end
   * - window
     - in
     - 2
     - window length: 0 for 2^10, 1 for 2^12, 2 for 2^14, 3 for 2^16 cycles,
       taken at a pair's end
   * - fire_a, fire_b
     - out
     - 1
     - DA and DB, each channel's decision flop at the falling edge through
       its own buffer
   * - swap
     - out
     - 1
     - to SWAP, high in a pair's second window in swap mode
   * - count_a, count_b
     - out
     - 17
     - each photodiode's packets over the last complete pair, each window's
       count saturates at 65,535
   * - diff
     - out
     - 18, signed
     - count_a - count_b
   * - valid
     - out
     - 1
     - one-cycle strobe when the counts, diff and the overrange flags load
   * - overrange_a, overrange_b
     - out
     - 1
     - a window of that photodiode's last pair held a run of more than 16
       fire cycles in its channel, or a saturated count

Characteristics of the dual converter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The limits are the plan's. The transistor figures come from the ``dual``
bench at the three corners in CI, and from the ``dual_match`` bench at tt
with six mismatch samples, which ``make dual-match`` runs outside CI
(design/dual_match.toml), because its six runs of 284 cycles do not fit in
CI's half hour beside the converter's rows. Each channel is closed through
the routed dual controller's decision path (benches/dual_decision_path.spice,
written by the flow), and SWAP comes from its swap flop. Readings are counts
plus residue, as for the single converter. The 8:1 ratio is read over a
swapped pair of 64-cycle windows. In the crosstalk runs photodiode B converts
1 uA over 128 cycles, and its reading is held against a run with A at 10 nA,
the bottom of its range, which stands for B alone. A shorter window makes the
figure depend on the measurement, because a decision that moves by one cycle
between two runs shifts the reading by the spread of single packets' OUT
steps about their mean: over 48 cycles the steady overload read 0.043% at tt,
over 64 cycles 0.013%.

.. list-table:: The dual converter (``signoff run`` in CI, ``dual`` bench, and ``make dual-match``)
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - Figure
     - Limit (plan)
     - tt
     - ss
     - ff
     - Source
   * - 8 uA to 1 uA ratio of the two photodiodes through a swapped pair of 64-cycle windows, error from 8
     - 0.5%
     - 0.218%
     - 0.286%
     - 0.177%
     - extracted blocks, ``dual``
   * - Two-channel model against the transistors on that ratio
     - 0.5%
     - 0.191%
     - 0.254%
     - 0.154%
     - model and extracted blocks, ``dual``
   * - Crosstalk: B at 1 uA with A at 10 uA against A at 10 nA, 128 cycles
     - 0.02% of B's reading
     - 0.0005%
     - 0.0002%
     - 0.0002%
     - extracted blocks, ``dual``
   * - Overload crosstalk, the worse of A at 15 uA and of A at 1 uA with a 12-cycle 100 uA burst
     - 0.02% of B's reading
     - 0.0010% (burst)
     - 0.0014% (burst)
     - 0.0014% (15 uA)
     - extracted blocks, ``dual``
   * - Supply current, both channels at 8 uA
     - 500 uA at tt (460 uA budget)
     - 402.7 uA
     - 263.5 uA
     - 611.5 uA
     - extracted blocks, ``dual``
   * - CLK fall to D, both channels' routed paths (kit cells as SPICE)
     - 3 ns
     - 1.23 ns
     - 2.00 ns
     - 0.92 ns
     - extracted blocks, ``dual``
   * - D settled before P2 moves, both channels
     - 1 ns
     - 5.00 ns
     - 7.11 ns
     - 4.01 ns
     - extracted blocks, ``dual``
   * - Decisions against OUT beyond 2 mV, every run and channel
     - 0
     - 0
     - 0
     - 0
     - extracted blocks, ``dual``
   * - Channel match: both at 4 uA, swap off, 128 cycles, six mismatch samples
     - 0.5%
     - 0.027 to 0.430%
     -
     -
     - extracted blocks, mismatch, ``make dual-match``
   * - Swap match: the two photodiodes' pairs, the same runs
     - 0.02%
     - 0.0006 to 0.0034%
     -
     -
     - extracted blocks, mismatch, ``make dual-match``

The benches share one slot a core among all their ngspice runs, one thread
a run (lakelight/decks.py). In CI on 5286770, with every core busy, each of
the ``dual`` bench's six runs at a corner took 1.95 (the supply's 38 cycles)
to 11.3 CPU minutes, 44 to 48 CPU minutes a corner, against 4.9 to 5.2 CPU
minutes for a run of the ``ratio`` bench on the single converter. The host's
speed moves by close to two from hour to hour: in CI on 95cbc3d the same runs
took 3.2 to 15.6 CPU minutes, and a ``ratio`` run 5.8 to 6.4 (doc/failures.rst).

The transistors read the 8:1 ratio 0.15 to 0.25 points lower than the model
through the swapped pair. The bench reads OUT 1 ns before the rising edge
that ends the first window, and SWAP crosses the photodiodes a few ns after
it, so A's 8 uA of that interval lands in B's pair, about 0.031 points of the
ratio for each ns, while the model swaps exactly at the edge. The figures fit
6, 8 and 5 ns at tt, ss and ff (doc/design_review.rst OR8). In the
controller, whose windows change at the same edge, the charge is counted
where the swap puts it.

The six mismatch samples read the two channels apart by 0.03 to 0.43%,
inside the plan's 0.5% (``make dual-match``). Each packet is Cref (VREF -
V_os), and the OTA's input offset under mismatch (1.2 mV sigma at tt,
``loop`` bench with six samples; 2.4 mV with the OTA before the dual's
budget) outweighs the Cref mismatch of about 0.11% that the plan counted.
Swap mode cancels both: the pairs agree within 0.0034%. The dual converter
draws 402.7 uA at tt with both channels at 8 uA, inside the 500 uA of the
specification's row for one converter and the 460 uA budget of the OTA at
the dual's budget (design review XR4 and OR1).

.. figure:: ../plots/dual_swap_tt.png

   Both channels through the swap at tt: photodiode A at 8 uA and B at 1 uA,
   30 cycles before and after SWAP rises (extracted blocks with the swap
   block and the wiring as schematic). design/plots.py drew it from the
   ``dual`` bench's ratio run at tt in CI. ``make plots`` draws it from
   ``signoff sim`` of the same bench.

.. list-table:: Dual controller verification (benches ``dual_logic`` and ``dual_flow``)
   :header-rows: 1

   * - Check
     - Result
   * - Self-checking Icarus bench with the two-channel model (channel B's packet 0.3% larger than A's and its comparator offset different): known currents with swap off and on at 2^10 to 2^16 cycles, reset with light present at 2^10, windows and swap_en changed inside a pair and inside the restart window, a pair of 2^16 windows at 13 uA (131,070 counts, both flags), an 8-cycle 100 uA burst on A ending 2 cycles before a swap and before a pair's end, a 15 uA overload of one channel while the other converts, and rst_n released at both clock edges
     - 253 checks, 0 failures
   * - Reset test: every output bit X or Z at 111 checkpoints after rst_n falls and rises
     - 0 unknown
   * - Setup slack with 5% derate, ss_n40C_1v60 / ff_n40C_1v95
     - 0.192 ns / 1.634 ns (the bound on clk fall to fire_b is the worst path)
   * - Hold slack with 5% derate, slow / fast
     - 0.235 ns / 0.167 ns (removal)
   * - Detailed-route violations
     - 0
   * - Die
     - 182.05 um x 182.05 um, 240 flip-flops

The dual controller goes through the same flow script as the single one
(flow/run.sh with flow/config_dual.mk and flow/lakelight_dual_controller.sdc),
with the single controller's rules for each channel and a 10 ns bound from
the rising edge to swap (flow/README.md). The planted fault
tests/faults/dual_count_wrong_channel.patch takes count_a from the wrong
channel in the swapped window and must fail dual_logic_failures.

Layout
------

.. figure:: ../plots/lakelight_layout.png

   The macro (layout/lakelight.py), 174.24 um x 305.31 um, drawn from the
   built GDS.

Lakelight is a hard macro. Each analog block is drawn by its own klayout.db
script in layout/, which places the block's devices and draws its wires with
the device functions of layout/devices.py (MOS rows with their buses, tap
rings, the straight poly resistor, the MIM unit). layout/lakelight.py reads
the four blocks' GDS, places them and draws the top-level nets as straight
wires. Every block and the macro has its own configuration of kind analog,
with no DRC error in the kit's KLayout deck or in Magic's full rules, an LVS
match in Netgen, and one row on the block alone at every corner:

.. list-table:: Drawn blocks (``signoff run`` on each configuration)
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Matching as drawn
   * - lakelight_core
     - 161.2 um x 236.6 um
     - 38,248 um2
     - 6 x 6 array of stacked MIM pairs for Cint on one met4 SUM plate between
       OUT's met3 and met5 plates; Cref as the lowest two units of the right
       column under a dummy pair, on its own VSS plate; the OTA's input pair
       as a cross-quad with dummies; SUM in one shielded met3 column
   * - lakelight_bias
     - 36.32 um x 35.9 um
     - 1,304 um2
     - PMOS mirror interdigitated; the NMOS 1:4 pair common-centroid with the
       single unit in the middle and shorted dummies at the ends; the poly
       resistor straight between two dummy strips tied to VSS
   * - lakelight_comparator
     - 42.7 um x 43.5 um
     - 1,858 um2
     - input pair and kickback devices as a cross-quad with shorted dummies;
       the left half drawn once and mirrored, so om and op, np and nm carry
       equal wiring (within 1 aF on Magic's extraction)
   * - lakelight_phases
     - 52.02 um x 28.26 um
     - 1,470 um2
     - outputs leave on the top edge, towards the core; the poly delays are
       straight res_high_po_0p35 strips of 15, 44 and 42 um
   * - lakelight
     - 174.24 um x 305.31 um
     - 53,197 um2
     - the blocks above, the top-level wires and the supply rings

The core sits at the top of the macro, and the bias, the comparator and the
phases stand in a row under it. IN runs from the bottom edge straight up into
the core's SUM column on met3, between two VSS lines on met3 and over a VSS
strip on met2. The bias and the comparator stand on its left and the phases
on its right, so no switching line runs beside it. The two lines that must
cross it, VREF and CLK, drop to met1 under the VSS strip. OUT is taken from
the core's output rail on the left and runs straight down to the
comparator's INP, away from every switching line. P1, P1B, FIRE, FIREB and
DUMP run from the phases' top edge to the core's ports in a channel on the
right. VDD and VSS are two met4 rings, VSS outside, with straps into each
block.

.. list-table:: Budgets of the macro
   :header-rows: 1

   * - Budget
     - Limit (plan)
     - Figure
     - Source
   * - Area
     - 0.06 mm2
     - 0.0532 mm2
     - layout, lakelight.area_um2 of lakelight_macro.toml
   * - Top-level coupling of CLK, P1, P1B, FIRE, FIREB, DUMP, DEC and D to IN and to OUT
     - under 1 fF each
     - at most 0.0005 fF (FIREB to IN); the other 15 pairs under 0.0001 fF
     - extracted macro less each block's own extraction, ``make coupling``
   * - 8 uA to 1 uA ratio error, extracted macro against the core-only converter
     - within 0.01 points at each corner
     - tt -0.00156, ss -0.00076, ff +0.00030 points
     - ``make compare``, outside CI

.. list-table:: The ratio comparison (``make compare``)
   :header-rows: 1

   * - Corner
     - Core-only converter (extracted core, other blocks as schematics)
     - Extracted macro
   * - tt
     - -0.03154%
     - -0.03310%
   * - ss
     - -0.03479%
     - -0.03554%
   * - ff
     - -0.02560%
     - -0.02530%

The LEF abstract (build/lef/lakelight.lef) is written from the GDS by Magic
(layout/lakelight_lef.tcl, ``make lef``): the pins above with their metal,
and everything else under obstructions. signoff's lef check holds it to the
layout. The planted layout fault tests/faults/fire_dump_crossed.patch crosses
FIRE and DUMP where they enter the core and must fail LVS of the macro.

The PDK's antenna rules are not part of signoff's DRC. ``make antenna``
(layout/lakelight_antenna.tcl, run by ``make test``) extracts the macro with
Magic and runs its antenna check, which found no violation on the macro.
Magic checks each MOS gate net layer by layer with the PDK's ratio rules for
poly, li, met1 to met5 and their cuts. It has no rule for the MIM plates and
does not flag a gate net that reaches diffusion, and it sees the macro alone,
so the nets that reach the pins are to be checked again with the chip's
routing.

Limitations
-----------

* The packet kick at SUM is 105 to 140 mV over the corners (extracted core)
  and up to 172 mV at the crossings, against the plan's 56 mV. The packet's charge depends only on where plate A
  starts and ends, SUM stays clear of its junctions, and it settles within
  microvolts by the end of P2, so the kick does not reach the count
  (signoff/pending, doc/failures.rst).
* Under mismatch the comparator's offset reaches -45 to +16 mV. It moves OUT's
  operating point and not the reading (doc/failures.rst).
* The model's SUM has no clamp above VSS. It is reached only when fire is
  forced high with no light.
* Cref is sized so that the extracted packet is 2.5 pC at tt. Magic's
  extracted netlist carries 98 fF of met4 over met3 inside the two Cref units
  (84 aF/um2 times their area), which the MIM's top
  plate shields in silicon, so the packet there would be near 2.40 pC and
  the count per uA about 4% higher (doc/design_review.rst OR7,
  signoff/pending). The ratio and the linearity do not move.
* The packet follows the MIM's corner: 2.788 pC at ss and 2.224 pC at ff on
  the extracted core, against 2.498 pC at tt (``core`` bench in CI).
* The dual converter's channels differ by up to 0.43% with swap off under
  mismatch (six samples, plan 0.5%), because each packet carries the OTA's
  input offset of 1.2 mV sigma. Swap mode cancels it.
* After PR1's 100 uA bursts the model counts 6 to 7 packets fewer than the
  transistors (65 and 68 against 71 and 75 at tt) and ends the run 6 to 7
  cycles sooner; both flag the window (doc/crossings.rst, signoff/pending).
* In the dual bench the swap lands a few ns after the edge at which OUT is
  read for the residue, which fits most of dual_ratio's 0.22% over two
  64-cycle windows (doc/design_review.rst OR8).
* The dual converter is simulated from the drawn blocks with the swap block
  and its top-level wiring as a schematic. It is not drawn as a macro, and
  its whole-circuit benches were not run at the crossings.
* Under mismatch the two paths of one photodiode differ in resistance, so a
  single swap moves 1 to 5 fC (0.05 to 0.24% of a cycle's charge at 10 uA)
  from one summing node to the other, and the swap back returns it. It
  cancels within a pair only where each settling, about 25 ns, falls in the
  window that it belongs to (10 mismatch samples of the ``swap`` bench at
  tt, a scratch run outside the project).
* In an overload a closed swap path sees about 2.7 V from gate to channel at
  ff, with VDD at 1.98 V and the channel at -0.6 to -0.72 V, as S_fire
  already does. It was not checked against the devices' reliability limits.
* The dual controller's bench has no forced runs of 16 and 17 cycles, so the
  planted fault run_limit_inclusive in the shared channel logic is caught by
  the single controller's bench alone.
* The dual's decision paths take 2.01 ns from CLK fall to D at ss with the
  kit cells as SPICE, against 3 ns. They were not simulated with the cells
  extracted from their layout. The single path reads 1.34 times longer that
  way, which would put the dual's near 2.7 ns (flow/README.md).
* The drawn comparator decides in up to 6.4 ns after CLK rises at ss, and at
  ss an added input offset of -0.15 mV makes a decision error at the 0.2 mV
  steps of its bench, as on the schematic (doc/failures.rst).
