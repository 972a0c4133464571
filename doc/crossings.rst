Crossings
=========

The three sign-off corners pair slow transistors with high resistors and
capacitors at -40 C, and fast transistors with low ones at 85 C. The
specification's ranges also allow the crossings below, which were run once
outside CI with ``make crossings`` (design/crossings.toml and
design/crossings_core.toml, which add these corners to the two sign-off
configurations). The core is the extracted layout in every run, and the other
blocks are schematics.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_rc_typical
     - ss
     - 1.62 V
     - -40 C
     - typical
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high

Block benches
-------------

Each block's shortest bench was run at the four crossings by
``signoff sim design/crossings.toml startup rearm loop comparator phases
fire_timing --corner ss_cold_rc_typical,ff_hot_low_supply,ss_rc_low,ff_rc_high``
and ``signoff sim design/crossings_core.toml core --corner ...``. No block
stopped working, and every figure below met its limit, but the loop deck ran
every corner at 1.8 V then, and the loop gain was read with OUT at 1.0 V
alone. With the corner's supply and OUT at 1.4 V the gain missed 60 dB at ff,
1.62 V, 85 C (section Drawn blocks), which the OTA at the dual's budget
mended (last section). The worst value of each figure over the four
crossings is given with the crossing where it occurs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst at the crossings
     - Where
   * - Loop gain (``loop``)
     - at least 60 dB
     - 72.2 dB
     - ff_hot_low_supply
   * - Phase margin, packet on and off (``loop``)
     - at least 55 deg
     - 69.5 deg
     - ss_rc_low
   * - Cint x wt (``loop``)
     - at least 10 mS (plan)
     - 13.1 mS
     - ff_rc_high
   * - Start-up error at 30 us (``startup``)
     - at most 2%
     - 0.0022%
     - ss_cold_rc_typical
   * - Re-arm error after a dip (``rearm``)
     - at most 2%
     - 0.00025%
     - ss_cold_rc_typical
   * - Standing start-up current (``rearm``)
     - under 1% of the bias (plan)
     - 0.45%
     - ff_rc_high
   * - Comparator wrong decisions at 0.2 mV (``comparator``)
     - none
     - 0
     - every crossing
   * - Comparator kickback on OUT (``comparator``)
     - none
     - 0.38 mV
     - ff_hot_low_supply
   * - Non-overlap (``phases``)
     - at least 2 ns (plan)
     - 4.9 ns
     - ss_rc_low
   * - Shortest phase (``phases``)
     - none
     - 86.4 ns
     - ff_rc_high
   * - CLK fall to D (``fire_timing``)
     - at most 3 ns
     - 1.27 ns
     - ss_cold_rc_typical
   * - D ahead of P2 (``fire_timing``)
     - at least 1 ns
     - 3.94 ns
     - ff_hot_low_supply
   * - Packet growth, 10 uA against 10 nA (``core``)
     - at most 0.1%
     - 0.082%
     - ff_rc_high
   * - S_ref settling at the end of P1 (``core``)
     - 0.01% (plan)
     - 0.0011%
     - ss_rc_low
   * - Packet kick at SUM (``core``)
     - 56 mV (plan)
     - 127 mV
     - ff_rc_high

The kick misses the plan's budget at every crossing, as it does at the three
corners. doc/failures.rst gives the reason and why it is left as it is.

Drawn blocks
------------

Once the bias, the comparator and the phases were drawn, their benches and
the loop were run again at the four crossings on the extracted blocks by
``signoff sim design/crossings.toml startup rearm loop comparator phases
--corner ss_cold_rc_typical,ff_hot_low_supply,ss_rc_low,ff_rc_high``.
fire_timing and the core bench were not run again; the fire timing is judged
on the extracted macro at the three sign-off corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst at the crossings
     - Where
   * - Loop gain with OUT at 1.4 V (``loop``)
     - at least 60 dB
     - 54.5 dB, missed
     - ff_hot_low_supply
   * - Loop gain with OUT at 0.6 and 1.0 V (``loop``)
     - at least 60 dB
     - 67.8 dB
     - ss_rc_low
   * - Phase margin, packet on and off (``loop``)
     - at least 55 deg
     - 69.6 deg
     - ss_rc_low
   * - Cint x wt (``loop``)
     - at least 10 mS (plan)
     - 13.3 mS
     - ff_rc_high
   * - Start-up error at 30 us, extracted bias (``startup``)
     - at most 2%
     - 0.0024%
     - ss_cold_rc_typical
   * - Re-arm error after a dip, extracted bias (``rearm``)
     - at most 2%
     - 0.00024%
     - ss_cold_rc_typical
   * - Comparator wrong decisions at 0.2 mV, extracted (``comparator``)
     - none
     - 0
     - every crossing
   * - Comparator delay after CLK rises, extracted (``comparator``)
     - none
     - 6.38 ns
     - ss_cold_rc_typical and ss_rc_low
   * - Non-overlap, extracted phases (``phases``)
     - at least 2 ns
     - 5.8 ns
     - ss_rc_low
   * - Shortest phase, extracted phases (``phases``)
     - none
     - 84.8 ns
     - ff_rc_high

The loop gain with OUT at the top of its used range misses 60 dB at ff with
the low supply and 85 C. The first crossing runs above read 72.2 dB there,
because the loop deck then ran every corner at 1.8 V (doc/failures.rst), so
this case was never met at 1.62 V. With OUT at 1.4 V the second stage's PMOS
source has 0.22 V left and falls out of saturation. In conversion OUT stays
within about 70 mV of VREF, where the gain at the same crossing is 75.2 dB.
The case stands in signoff/pending (crossing_loop_gain) until the OTA is
redesigned for the two-channel supply budget.

Swap block
----------

The swap block of the dual converter is a schematic. Its bench
(benches/swap.sp) was run once at the four crossings through a scratch
configuration that held the same corners, the block and the bench, before
``swap`` joined the block benches of ``make crossings``. The dual converter's
whole-circuit benches were not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Break (ns)
     - Clamps before gates (ns)
     - Path (kOhm)
     - Drawn from B (pA)
     - Leakage (pA)
     - Charge over a swap and back
   * - ss_cold_rc_typical
     - 2.56
     - 2.38
     - 5.07
     - 0.004
     - 0.19
     - 0.0023%
   * - ff_hot_low_supply
     - 1.57
     - 1.47
     - 4.79
     - 0.90
     - 0.27
     - 0.0006%
   * - ss_rc_low
     - 2.37
     - 2.19
     - 5.07
     - 0.004
     - 0.44
     - 0.0022%
   * - ff_rc_high
     - 2.10
     - 2.02
     - 4.21
     - 0.71
     - 0.19
     - 0.0022%

Every figure holds the limits of the ``swap`` rows (break and clamp lead at
least 1 ns, path at most 100 kOhm, 20 pA drawn from B, 10 pA of leakage,
0.01% of a cycle's charge).

Late decision at the fast corner
--------------------------------

The controller's path to D was lengthened by ten sky130_fd_sc_hd__dlygate4sd3_1
cells (benches/decision_path_late.spice), which puts D 3.29 ns after CLK falls
at ff. The whole circuit then converts at ff with an 8:1 ratio error of
0.050% and no wrong decision
(``signoff sim design/crossings.toml ratio_late --corner ff``).

Brown-out on the whole circuit
------------------------------

The failing case of the first circuit was run again at ss with 5 uA in: after
40 cycles of the window the supply falls to 0 V in 1 us, stays there 2 us and
returns in 1 us, and the run goes on for 190 cycles after it is back
(``signoff sim design/crossings.toml brownout --corner ss``). The first packet
fires 11 cycles after the supply is back. Over the last 100 cycles the
reading's density is 0.33395 packets a cycle against 0.33396 before the dip,
0.0012% apart, and the supply draws 202.7 uA. With the latching start-up the
same case read nothing 190 cycles later.

Mismatch on the ratio
---------------------

The ratio bench was run at tt with three fixed mismatch samples
(``signoff sim design/crossings.toml ratio --corner tt --samples 3``, extracted
core). The first attempt stopped on sample 1, whose waveform repeated a time
stamp (doc/failures.rst), and the figures below are from the run after the
reader was mended.

.. list-table::
   :header-rows: 1

   * - Sample
     - 8:1 ratio error
     - Supply current at 8 uA
     - SUM at the end of a fire, 8 uA
     - Decisions against OUT beyond 2 mV
   * - none
     - 0.0541%
     - 307.9 uA
     - -0.46 mV
     - 0
   * - 1
     - 0.0536%
     - 271.7 uA
     - -0.40 mV
     - 71
   * - 2
     - 0.0546%
     - 297.6 uA
     - -2.12 mV
     - 168
   * - 3
     - 0.0555%
     - 299.8 uA
     - +1.18 mV
     - 107

The ratio moves by at most 0.0014 points with mismatch, against a limit of
0.5%. SUM at the end of a fire moves with the OTA's input offset, which the
ratio does not see. The decisions counted against OUT are the comparator's
own offset in these samples (OUT sits from 45 mV below to 16 mV above VREF
at those edges), as doc/failures.rst explains.

Overload burst on the whole circuit
-----------------------------------

The overload case of the design review (PR1) was run once at tt by
``signoff sim design/crossings.toml burst --corner tt``: 1 uA, then 100 uA
for 8 or for 12 cycles from cycle 50 of a 250-cycle window, then 1 uA again,
with the extracted core and the stand-in decision path of
benches/decision_path_standin.spice. The same bench ran the model with its
parameters from the block runs of that corner over the same window. Once
every block was drawn, the same command was run again on the extracted
macro with the controller's routed decision path (benches/decision_path.spice)
and gave the same counts and runs in every column of the table.

.. list-table::
   :header-rows: 1

   * - Burst
     - Packets for the input charge
     - Packets, whole circuit
     - Packets, model
     - Longest run of D = 1, whole circuit
     - Longest run, model
   * - 8 cycles
     - 77.5
     - 46
     - 46
     - 30
     - 31
   * - 12 cycles
     - 107.0
     - 49
     - 50
     - 34
     - 35

About 31 and 58 packets of charge enter uncounted through SUM's junctions.
Both bursts leave a run of more than 16 fire cycles, so the controller flags
both windows, while a threshold of 32 would have missed the 8-cycle burst.
The model's rails and clamp give the same count within one packet and the
same run within one cycle.

OTA at the dual's budget
------------------------

With the OTA at the dual's budget, the 80 pF stacked Cint and the core drawn
again, every block bench ran at the four crossings by ``make crossings``:
``signoff sim design/crossings.toml startup rearm loop comparator phases
fire_timing swap --corner ss_cold_rc_typical,ff_hot_low_supply,ss_rc_low,ff_rc_high``
on the extracted blocks (the swap block is a schematic), and the core's
bench by ``signoff sim design/crossings_core.toml core`` on the extracted
core. No block stopped working and no row was missed. The loop gain was read
with OUT at 0.6, 1.0 and 1.4 V at each crossing's own supply, so
crossing_loop_gain left signoff/pending.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst at the crossings
     - Where
   * - Loop gain, OUT at 0.6, 1.0 and 1.4 V (``loop``)
     - at least 60 dB (66 dB budget)
     - 70.1 dB, OUT at 1.4 V
     - ff_hot_low_supply
   * - XM7's saturation voltage, OUT at 1.4 V (``loop``)
     - 0.12 V (budget)
     - 0.111 V
     - ff_hot_low_supply
   * - Phase margin, packet on and off (``loop``)
     - at least 55 deg (60 deg budget)
     - 67.8 deg, packet off
     - ss_rc_low
   * - Cint x wt, packet on (``loop``)
     - at least 16 mS (budget)
     - 18.6 mS
     - ff_rc_high
   * - Start-up error at 30 us, extracted bias (``startup``)
     - at most 2%
     - 0.00005%
     - ff_rc_high
   * - Re-arm error after a dip, extracted bias (``rearm``)
     - at most 2%
     - 0.00003%
     - ff_hot_low_supply
   * - Comparator wrong decisions at 0.2 mV, extracted (``comparator``)
     - none
     - 0
     - every crossing
   * - Comparator delay after CLK rises, extracted (``comparator``)
     - none
     - 6.38 ns
     - ss_cold_rc_typical and ss_rc_low
   * - Non-overlap, extracted phases (``phases``)
     - at least 2 ns
     - 5.8 ns
     - ss_rc_low
   * - Shortest phase, extracted phases (``phases``)
     - none
     - 84.8 ns
     - ff_rc_high
   * - CLK fall to D (``fire_timing``)
     - at most 3 ns
     - 1.72 ns
     - ss_cold_rc_typical and ss_rc_low
   * - D ahead of P2 (``fire_timing``)
     - at least 1 ns
     - 4.91 ns
     - ff_hot_low_supply
   * - Packet growth, 10 uA against 10 nA (``core``)
     - at most 0.1%
     - 0.058%
     - ff_rc_high
   * - Packet (``core``)
     - 2.5 pC within 1% at tt
     - 2.220 to 2.792 pC, with the MIM's corner
     - ss_rc_low and ff_rc_high
   * - Packet kick at SUM (``core``)
     - 56 mV (plan)
     - 172 mV, missed
     - ff_rc_high
   * - Swap break, clamp lead and order (``swap``)
     - at least 1, 1 and 0 ns
     - 1.57, 1.47 and 0.08 ns
     - ff_hot_low_supply, ff_rc_high
   * - Current drawn from B's summing node in A's overload (``swap``)
     - at most 20 pA
     - 0.90 pA
     - ff_hot_low_supply

design/crossings_core.toml holds the core's cell, bench and packet_growth
itself rather than including signoff/lakelight_core.toml, because signoff sim
judges a row at every corner that it runs and the core's row packet_tt
belongs to tt alone.

The same target ran the whole-circuit cases again. ``ratio_late`` at ff
(the decision path slowed by delay cells) met its row at 0.026%, and the
brown-out at ss recovered to 0.0006%. The overload burst at tt gave the
figures below, with the extracted macro and the routed decision path.

.. list-table::
   :header-rows: 1

   * - Burst
     - Packets for the input charge
     - Packets, whole circuit
     - Packets, model
     - Longest run of D = 1, whole circuit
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

Twice the Cint holds twice the charge before OUT rails, so more of the burst
is counted and the run after it is longer. Both bursts still leave runs of
more than 16 fire cycles and are flagged. The model now counts 6 and 7
packets fewer than the transistors and ends its run 6 and 7 cycles sooner,
where it agreed within one packet and one cycle with the 40 pF core. That
difference was not traced (signoff/pending model_overload).

The mismatch case (``signoff sim design/crossings.toml ratio --corner tt
--samples 3``) gave the transistors' 8:1 ratio error as 0.0316%, 0.0300% and
0.0301% in samples 1 to 3 (0.0331% without mismatch) at 214 to 224 uA. The
bench failed on samples 2 and 3 all the same, because the model's block run
of the comparator steps OUT over 4 mV either side of VREF and the sample's
comparator offset lies beyond it (sample 1 reads 3.6 mV), so the model's
figures of those samples are missing (signoff/pending crossing_mismatch_model).

