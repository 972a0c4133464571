Design review
=============

The architecture was read against the specification by reviewers who had no
part in it, and who worked concrete cases through it by hand. Each fault below
was shown with its failing case, and the fix is in the design. No limit of the
specification was eased. The last column names the run or test that covers
the case.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - While OUT ramps at I_pd/Cint the OTA needs an input of (I_pd/Cint)/wt,
       so SUM, and plate A when S_fire opens, sits below VSS and the packet
       grows with the input current. With Cint = 10 pF and a 30 to 36 MHz OTA
       the 8:1 ratio reads 0.31 to 0.37% low and the endpoint INL is 0.11 to
       0.15% of full scale.
     - Fatal for INL, serious for the ratio and the model
     - Cint = 40 pF and Cint x wt of at least 10 mS at every corner. The model
       carries the term with wt from the OTA's own run.
     - ``loop`` prints ``cint_wt_ms``. ``ratio`` prints SUM at the end of fire
       cycles (``vsum_fire_8ua_mv``, ``vsum_fire_1ua_mv``).
   * - DR2
     - At ss, -40 C and 1.62 V a transmission gate passing 1.0 V sits at
       threshold in both halves. A 3 um gate is about 42 kOhm, so Cref settles
       with a 105 ns time constant where 8.7 ns is needed.
     - Serious
     - S_ref is an lvt PMOS in its own n-well tied to VREF, sized for 3.5 kOhm
       with the source at ss. Plate A parasitics are held under 1% of Cref.
     - ``dac_settle`` at ss
   * - DR3
     - Cint and Cref are open at DC, so the loop bench has no operating point
       and OUT rails at A0 x V_os. Gain and phase margin would be read with the
       second stage in triode.
     - Serious
     - The loop bench alone closes DC through a 1.0 V source and a very large
       inductor from OUT to SUM, and reads the gain at the ends of OUT's used
       range too.
     - ``loop`` prints ``out_v`` beside its figures
   * - DR4
     - A bias that never started gives the same leakage at 30 us and 300 us,
       so a start-up error of 0% would pass.
     - Serious
     - The start-up error is 100% when the final current is under half the
       design current. The start-up branch current at 300 us was printed
       while the bias was a schematic. The drawn bias is simulated from its
       extraction, whose devices are renumbered, so the deck no longer
       probes it.
     - ``startup``, and the planted fault ``no_startup``
   * - DR5
     - 15 uA for half a window and then 5 uA rails the integrator. The excess
       charge returns through the SUM junction uncounted, the count reads
       8.75 uA for a true 10 uA, and no overrange is flagged.
     - Serious
     - The controller also flags overrange when D stays 1 for more than 32
       cycles in a row. PR1 lowers the threshold to 16.
     - ``logic`` bench, half-window overload
   * - DR6
     - A residue converted with the nominal Cint/Cref carries the real
       packet's 1 to 2% deviation: 0.05 to 0.1% of the 8:1 ratio and 0.7 to
       1.4 nA of offset.
     - Serious
     - The residue is divided by the OUT step of one packet measured in the
       same waveform.
     - ``tests/test_measure.py::test_packet_two_percent_off_nominal``,
       ``ratio``, ``offset``
   * - DR7
     - A 250-cycle run of the whole circuit takes minutes of CPU, and the long
       runs and faults on them could push CI past its aim.
     - Minor
     - Whole-circuit runs start from settled initial conditions, and faults
       are aimed at short benches. One run is timed and recorded.
     - ``ratio`` prints ``cpu_minutes_per_run``
   * - DR8
     - The model's gain term had the wrong sign. SUM is on the inverting input,
       so plate A swings by VREF + OUT/A0.
     - Minor
     - Corrected in the model's equations.
     - ``tests/test_model.py::test_gain_term_sign``, which fails with the
       sign flipped. The row model_error cannot resolve the sign (PR4)
   * - DR9
     - The first window after a reset with light present carries about 4 extra
       counts, the charge drawn while the loop was held.
     - Minor
     - valid rises from the second window after reset, and benches run at
       least 25 warm-up cycles.
     - ``logic`` bench, reset sequence

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The non-overlap was sized from a bare flop's clock-to-Q, but the
       shipped flop sits in the routed controller behind an input buffer, a
       clock tree and an output buffer. If D arrives 5 ns after CLK falls and
       P2 opens at 4 ns, a stale DUMP drains Cref for 1 ns on a 0 to 1 change
       and a stale FIRE delivers part of a packet on a 1 to 0 change. With
       1 kOhm switches about 33% is lost and 18% delivered, and the 8:1 ratio
       is about 7% wrong while setup slack at 200 ns still passes.
     - Serious
     - The decision flop is in the controller alone. lakelight brings the
       comparator's decision out on DEC and takes D back in. The benches close
       DEC to D through the controller's path as kit cells, and CLK fall to D
       is budgeted at 3 ns at the slow corner.
     - ``fire_timing`` rows ``fire_delay`` and ``fire_margin`` at every
       corner. The STA bound waits for the controller's flow.

Review of the moved decision flop
---------------------------------

The change above was reviewed the same way, from the specification and the
changed plan alone. The stand-in path was simulated in ngspice at five corners
and timed in OpenSTA for these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - A non-overlap of at least 6 ns at every corner and phases of at least
       85 ns barely fit together. Kit delay chains are 2.2 to 2.5 times slower
       at ss, -40 C, 1.62 V than at ff, so 6 ns at ff gives 13 to 15 ns at ss
       and phases of 85 to 87 ns. The 6 ns took the slow-corner bound on the
       controller's delay and applied it at the fast corner, although the two
       blocks share one die.
     - Serious
     - The race is judged at each corner on its own: D must settle at least
       1 ns before FIREB or DUMP first moves, with the controller's path at
       the same corner. The phase generator uses poly RC delays, which spread
       by about 1.3 over the corners.
     - ``fire_margin`` (3.6 ns at ff, 6.3 ns at ss) and the ``phases``
       bench
   * - CR2
     - A max-delay constraint with the default ideal clock edge and no load
       reads the stand-in path at 1.32 ns at ss_n40C_1v60, where a 1 ns clock
       edge and 25 fF give 2.03 ns. The top-level wires from the clock pin and
       to D lie outside the controller's STA.
     - Serious
     - The controller's SDC sets a 1 ns transition on clk and the D pin's load
       plus route on fire, and bounds the path at 2.5 ns, keeping 0.5 ns for
       the top-level wires.
     - ``flow`` bench. PR2 replaced the fixed 2.5 ns bound
   * - CR3
     - The kit's flow platform carries only the typical library. The stand-in
       times to 2.03 ns at ss_n40C_1v60 but 1.68 ns at ss_100C_1v60, so a
       flow that takes the hot slow library reads 17% low.
     - Minor
     - The flow names ss_n40C_1v60 for the max-delay check and ff_n40C_1v95
       for hold.
     - ``flow`` bench, which times each library corner on its own
   * - CR4
     - No whole-circuit run places D near its bound. The stand-in gives
       1.2 ns at ss and 0.5 ns at ff against 3 ns.
     - Minor
     - A crossing run lengthens the path with kit delay cells until D arrives
       at 3 ns at the fast corner.
     - Crossing run ``ratio_late`` at ff (doc/crossings.rst): 0.050% with no
       wrong decision
   * - CR5
     - A gate-level netlist of the whole controller in the transistor benches
       would take hours: a counter-sized netlist of 134 kit cells reached
       0.47 us of a 55 us run in 300 CPU seconds.
     - Serious
     - Only the controller's decision path, with its extracted wire loads,
       replaces the stand-in in the benches.
     - ``cpu_minutes_per_run`` of the ratio bench
   * - CR6
     - RST_N is asynchronous, and a release at a CLK fall meets the decision
       flop's active edge. The first whole-circuit decks released it there.
     - Minor
     - The benches release RST_N at a CLK rise. The controller will
       synchronise its deassertion to the falling clock edge.
     - Whole-circuit benches, and the ``logic`` bench, which releases rst_n
       just before and after both clock edges

Review of the first circuit
---------------------------

The first circuit was read as netlists and waveforms, CI was run in a fresh
clone, and whole-circuit cases were run at three corners.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1
     - The bias start-up latched off and did not re-arm. Whole circuit at ss
       with 5 uA in: the supply falls to 0 V in 1 us, stays there 2 us and
       returns in 1 us. 190 cycles later no packet has fired, the supply
       draws 25 uA, OUT is stuck at 0.37 V and SUM at -0.63 V. The same dip
       recovers at tt.
     - Serious
     - The latch is replaced by a sense device that copies the NMOS diode
       against a weak PMOS stack that is never switched off, so the injector
       turns on whenever the loop current collapses. The stack draws 32 to
       98 nA, under 0.5% of the bias current at every corner.
     - ``rearm`` row at every corner (dips to 0 V for 2 us, to 0.4 V and to
       0.8 V for 10 us). The whole-circuit dip at ss is run once in
       doc/crossings.rst.
   * - FC2
     - The packet kick at SUM (93 mV at tt, 108 mV at ff, against a budget of
       56 mV) and the brown-out were recorded outside the project.
     - Minor
     - Both are written in doc/failures.rst. The kick is 76 to 102 mV over
       the corners (extracted core). It is harmless to the packet, which
       depends only on where plate A starts and ends: no junction on SUM
       conducts, SUM is back within microvolts by the end of P2, and the
       kick is the same at 10 nA and 10 uA.
     - ``core`` prints ``kick_mv`` and ``sum_p2_end_mv`` at every corner
   * - FC3
     - The decks named the kit by an absolute path on one machine. signoff
       drops those lines, so they served only a hand run there.
     - Minor
     - The lines are gone. signoff supplies the models and the kit's cells.
     - Reading the decks
   * - FC4
     - The DAC's settling bench loaded it with an ideal integrator (40 pF and
       100 Ohm to a source) instead of its next stage.
     - Minor
     - ``dac_settle`` is dropped. S_ref settling is read inside the real core.
     - ``core`` prints ``sref_settle_pct``
   * - FC5
     - Once the core is drawn, the loop bench's open copy of the core would
       still carry the schematic's wire-load estimates, while the rows that it
       guards claim transistors with their loads.
     - Serious for the extracted rows
     - The loop bench is a command bench. It reads the extracted netlist of
       lakelight_core and gives its open copy the wiring capacitance found
       there on SUM, on OUT, between the two and on plate A.
     - ``loop``, which prints the loads that it used
   * - FC6
     - ``make demo``, the first command a new user runs, printed its readings
       and then failed with make's Error 1, because a row of the same bench
       was not measured yet.
     - Minor
     - ``make demo`` runs the ratio bench through ``signoff sim``, reads its
       waveforms again, exits 0 when the circuit converts, and ends with the
       count, residue and reading at 8 uA and 1 uA and their ratio.
     - Running ``make demo`` in a fresh clone

Review of the plan for the drawn core, the model and the controller
-------------------------------------------------------------------

One reviewer with no part in the plan read the specification, the plan and the
next two stages of work by hand. Each finding was checked against the
netlists and the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR1
     - A short overload loses charge without overrange. At tt, 1 uA with a
       burst of 100 uA for 12 cycles rails OUT within 1.5 cycles, and from
       the third cycle SUM sits on its junctions at about -0.6 V. On the whole
       circuit (schematic, tt, 250 cycles) the 12-cycle burst lost 62 of 114
       packets with a longest run of D = 1 of 35. An 8-cycle burst lost 34 of
       83 packets with a longest run of 31, under a threshold of 32, so that
       window would read low with valid set and no flag. A model with no rail
       and no clamp cannot show it.
     - Serious
     - overrange after more than 16 cycles of D = 1 in a row, counted across
       windows, or a saturated count. The model gets OUT's rails and SUM's
       clamp.
     - ``logic`` bench (both bursts raise overrange, and the next quiet
       window clears it). The whole-circuit run of the bursts at tt
       (doc/crossings.rst) counted 46 and 49 packets with runs of 30 and 34,
       against the model's 46 and 50 with runs of 31 and 35, first with the
       extracted core and the stand-in decision path, then with the
       extracted macro and the routed path
   * - PR2
     - A bound of 2.5 ns on clk fall to fire at ss_n40C_1v60 leaves 0.37 ns
       over the stand-in path's 2.03 ns plus 5% derate. The routed flop's
       extra load and a deeper clock tree can take 0.5 ns or more and fail
       the slow setup row. The bound is also about four times tighter than
       the circuit needs, because OpenSTA reads the path about 1.6 times
       longer than ngspice and fire_margin at ss is 6.3 ns.
     - Serious
     - The SDC bound at each corner comes from fire_margin at that corner,
       converted to the timer's scale by timing the same path in both tools.
       The decision flop drives fire through its own buffer and the counter
       through another.
     - ``flow`` bench rows (setup slack 2.12 ns slow and 2.82 ns fast on
       the bound), and ``fire_timing`` with the routed path (margin at least
       3.47 ns at ff). fire_delay turned out to be the tighter row at both
       corners, so the SDC takes its bound from the tighter of the two (MR1)
   * - PR3
     - LVS of the drawn core fails on the estimated wire load at plate A that
       stayed in the DAC's subcircuit, because ideal elements fail LVS, so
       the extracted ratio and offset would never run. Removing it alone
       would also strip plate A's load from the loop bench's schematic copy.
     - Blocks the drawn core
     - Every wire-load estimate inside the core's hierarchy (SUM and OUT in
       the core, plate A in the DAC) has left the cells. The loop bench adds
       the extracted capacitances from its own side.
     - LVS in signoff/lakelight_core.toml, and ``loop``
   * - PR4
     - model_agreement (0.5% on the 8:1 ratio) cannot see a model without
       the tracking term (a ratio error of 0 against the transistors' 0.030
       to 0.045%) or with DR8's sign flipped (0.001% of the ratio), so DR8's
       coverage claim did not hold.
     - Minor, but a false coverage claim
     - A project row holds the model's ratio error to the transistors' within
       0.01 percentage points at every corner. A planted model fault that
       drops the tracking term must fail it.
     - The row model_error (0.0013 to 0.0026 points over the corners)
       and the planted fault tests/faults/model_without_tracking.patch

Review of the built model, controller and flow
----------------------------------------------

Building the model and the controller changed the plan in four places: the
model's packet gained a term for plate A's coupling to OUT, the SDC bound came
from the tighter of fire_margin and fire_delay, the clock tree was limited to
clkbuf_2 and clkbuf_4 to keep the routed decision path small in the
transistor benches, and the reset synchroniser was left out of that path. One
reviewer with no part in the work read the specification and the changed
plan, reran the flow and the stand-in timing, and ran the model and the core
in ngspice for the cases below. The coupling term's sign and size (a core run
with the coupling scaled up 100 times agreed within 5%), INL from the raw
count, hold and removal at the fast corner, the missing synchroniser and the
run-length logic at 10 uA at ff gave no fault.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MR1
     - The SDC bound was converted with the stand-in path's ratio of OpenSTA
       to ngspice (1.675 at ss, 1.312 at ff). The routed path reads 1.580 and
       1.256, so a routed path just meeting the 5.02 ns slow bound with the
       5% derate would take 3.03 ns in ngspice and miss fire_delay while the
       slow setup row passed.
     - Minor
     - The bound is converted with the routed path's own ratio: 4.73 ns slow
       and 3.76 ns fast. The flow bench prints the fire path's delay before
       the derate (fire_path_slow_ns, fire_path_fast_ns) for the conversion.
     - ``fire_timing`` rows fire_delay and fire_margin on the routed path,
       and the ``flow`` bench's setup rows
   * - MR2
     - model_error cannot see the sign of the gain term (DR8). Flipping it
       moves the row by 0.0004 to 0.0035 points for A0 from 79 dB down to
       60 dB, always under 0.01.
     - Minor, a false coverage claim
     - A known-answer test of the model with A0 = 2, where the right sign
       lowers the count.
     - ``tests/test_model.py::test_gain_term_sign``

Review of the plan for the drawn macro and the second channel
-------------------------------------------------------------

Once the specification was built and signed off, the plan gained two
sections, the drawn macro and the second photodiode channel. One reviewer with
no part in them read the specification, the changed plan, the findings above
and the built netlists, controller and model by hand. Each finding was checked
against the plan and the netlists, and the plan carries each fix. XR1, XR2,
XR4 and XR5 bear on the second channel, whose rows now run in the converter's
configuration. XR4's fix was replaced by the OTA at the dual's budget (OR1
to OR4 below), and its row is now met.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - XR1
     - The dual's first valid pair includes the reset window, which still
       repays 4 to 10 counts (DR9). With 2^10-cycle windows at 1 uA a pair
       is 164 counts, so count_a reads 2.4% high (24% at 100 nA). A window
       change inside a pair adds 5,243 + 82 counts where 164 are expected,
       with valid set, and a pair of 2^16 windows near full scale (about
       118,000 counts) wraps a 16-bit count.
     - Serious
     - Pairing and swapping restart at the second window after reset and
       after any change of window or swap_en. A new length takes effect at
       a pair boundary, valid marks only complete pairs of equal windows,
       count_a and count_b are 17 bits and diff 18 bits signed.
     - ``dual_logic`` (rows dual_logic_failures and dual_logic_reset): reset
       with light present at 2^10, a window changed inside a pair and
       restored, a change during the restart window, and a pair of 2^16
       windows at 13 uA that reads 131,070 counts without wrapping
   * - XR2
     - With plain NMOS swap switches, swap off, A at 15 uA and B at 1 uA,
       OUT_A rails and SUM_A falls to about -0.4 V. Both crossed switches
       (gate on VSS) then conduct from channel B, about 1.7 uA leaves SUM_B,
       and B reads about 2.7 uA for 1 uA with short runs and no overrange.
       The crosstalk row at 10 uA cannot see it.
     - Serious
     - Each swap path is a T-switch whose middle node is held at VSS while
       open, so an overloaded SUM draws from VSS.
     - ``dual``: row overload_crosstalk at every corner. ``swap``: row
       swap_steal, the current drawn from B's summing node with A's at -0.4 V
       and -0.6 V (under 1 pA at every corner and crossing, 1.06 uA with the
       clamps held off in a trial outside the project)
   * - XR3
     - A run of D = 1 counted across windows flags the window in which it
       passes 16, not the one that lost the charge. With swap on, 2^10
       windows and PR1's 8-cycle burst ending 2 cycles before the swap, A's
       pair reads 194 of 228 packets (-15%) with valid set and no flag, and
       B's next pair takes the flag. The single controller flags one window
       late in the same way.
     - Serious
     - A run still open at a window's end counts against the window where it
       began. That window's count, valid and overrange wait until the run
       ends or passes 16, at most 17 cycles after the boundary, and a run
       that passes 16 flags every window it touched. The single controller
       takes the rule, and so does each channel of the dual controller.
     - ``logic``: the 8-cycle 100 uA burst ending 2 cycles before a window's
       end flags that window and the next (the controller without the rule
       fails 21 checks of the bench). ``dual_logic``: the same burst on
       photodiode A, through channel B ending 2 cycles before a pair's end
       and through channel A ending 2 cycles before a swap, flags A's pair,
       which lost the charge, and the photodiode and pair that the channel
       carries next.
   * - XR4
     - The dual repeats the OTA, so at the measured 309 uA a channel it draws
       about 600 uA, 20% over the specification's 500 uA for one converter,
       and no row of the dual measures it.
     - Serious
     - The row dual_supply_tt at 500 uA. The first fix, an OTA of about
       170 uA with a smaller Miller capacitor, was found wrong (OR1). The OTA
       was redesigned with Cint doubled to 80 pF instead.
     - ``dual``: row dual_supply_tt. It read 602 uA at tt with the 280 uA
       OTA and stood in signoff/pending. With the OTA at the dual's budget
       it reads 402.7 uA at tt (``signoff sim signoff/lakelight.toml dual
       --corner tt``), and the row left the pending list
   * - XR5
     - The dual's rows as first planned add about 72 whole-circuit run
       equivalents to the 18 of the single converter, taking CI to 60 to 75
       minutes on 8 cores against the 30-minute aim.
     - Serious for CI
     - Runs are shared (six mismatch runs of two 128-cycle windows give
       channel_match and swap_match, crosstalk and dual_ratio share corner
       runs), the macro's configuration holds one short row, the comparison
       with the core-only figures is a recorded make target, every extracted
       block's fingers are merged, and one dual run is timed first.
     - CI's wall time in a fresh clone, recorded in the README: 27.8
       minutes on 8 cores when the dual's rows first ran, 28.5 and 30.4
       minutes with the OTA at the dual's budget (signoff/pending ci_time). The first run with the dual's rows took 46.5
       minutes, and the fixes that followed are in doc/failures.rst. The mismatch runs of channel_match and
       swap_match did not fit and run in ``make dual-match`` outside CI
       (signoff/pending). One dual run of 284 cycles was timed first at 9.1
       CPU minutes.

Review of the plan for the OTA at the dual's budget
---------------------------------------------------

With the drawn macro built and signed off, the plan gained a section on the
OTA at the dual's budget. One reviewer with no part in it read the
specification, the plan with that section, the recorded findings, the OTA,
core, DAC and bias netlists, the loop and OTA benches and the crossings by
hand, and checked the section's arithmetic against the devices. Its four
findings were checked against the netlists, and the plan carries each fix.
They replace XR4's first fix.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - OR1
     - To keep gm6 while XM6 falls from 200 to 120 uA, XM6 must move toward
       weak inversion at about three times the width. Node first then grows
       from about 0.5 to 1.2 pF, Rz x C1 from 0.75 to 1.7 ns, and the phase
       margin without the packet drops below 55 degrees at ff (47 degrees was
       already recorded at Rz = 2.2 kOhm). A smaller Rz moves the zero from
       about 126 to 584 MHz and costs about 20 degrees with the packet on.
       The second-stage pole sits near gm6 Cc/(gm1 CL), and CL is set by the
       photodiode and Cref, so a smaller Miller capacitor does not follow.
     - Serious
     - XM6 keeps XM4's current density, node first's pole is in the pole
       list, and Cint doubles to 80 pF as stacked MIM in the same footprint
       so that wt, and with it both stages' currents, can halve at the same
       Cint x wt.
     - ``loop``: phase margin with the packet on and off at the three
       corners (CI) and the four crossings (``make crossings``). The worst is
       67.8 degrees at ss, 1.62 V, -40 C with R and C low, packet off
   * - OR2
     - At ff, 1.62 V, 85 C with OUT at 1.4 V the gain was 54.5 dB. XM7 at
       140 uA would be 28 bias-unit fingers at the bias unit's 5 uA each,
       with the same overdrive and the same 0.22 V left, so the gain would
       not recover. A higher gm/ID alone gives about 58 to 62 dB.
     - Serious
     - XM7 runs at a lower current density from a diode of its own, fed by
       one VBP finger, with at most 0.12 V of saturation voltage at that
       crossing.
     - ``loop`` with OUT at 0.6, 1.0 and 1.4 V at every corner and crossing.
       crossing_loop_gain left signoff/pending. The worst gain is 70.1 dB at
       ff, 1.62 V, 85 C with OUT at 1.4 V, where XM7's saturation voltage
       is 0.111 V
   * - OR3
     - At the first plan's 10 mS floor the tracking term is 10 uA/(10 mS x
       1 V) = 0.1%, the whole of packet_growth's limit. Scaled from the
       extracted core it reads 0.103% at ss and 0.101% at ff with R and C
       high. The worst corner was ff with R and C high (13.1 mS), not ss.
     - Serious
     - Cint x wt at least 16 mS at every corner and crossing on the
       extracted core, packet on.
     - ``core``: row packet_growth, 0.056% at worst (ss) in CI and 0.058% at
       the crossings. ``loop``: Cint x wt at least 18.1 mS (ss)
   * - OR4
     - The plan said that every packet shrinks by Cref times SUM's lag. SUM
       sits below VSS while OUT ramps, so plate A ends below VSS and the
       packet is Cref (VREF + I_pd/(Cint wt)). It grows, and the 8:1 ratio
       reads low. A model written from the sentence would flip the tracking
       term, which only the model's ratio-error row can see (PR4).
     - Minor, a wrong statement
     - The sentence says that the packet grows.
     - ``ratio``: row model_error, and the planted fault
       model_without_tracking

The OTA as built departs from that section in a few places: the input pair
at L = 1 um and gm/ID near 15 (the kit's PMOS does not reach 20), XM7 and
its diode at the sizes of the datasheet, and Cref moved from the array's
centre to its right column, because metal5 over the stacked Cint is OUT and
plate A could no longer leave the centre. A second reviewer with no part in
the work read only the specification and the plan with these changes, and
ran its own decks of the OTA from the plan's sizes with an ideal 5 uA bias
unit. Its findings were then run on the built circuit, and the last column
gives what those runs showed.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - OR5
     - The netlist's comment gave Rz as about 5 kOhm. res_high_po_0p69 at
       l = 6 um is 3.35 kOhm at tt, and at a true 5 kOhm the zero pulls the
       crossover without the packet to 120 to 175 MHz, with 41 degrees of
       phase margin at tt.
     - Minor, a wrong statement
     - The comment and the datasheet give 3.35 kOhm. The drawn l = 6 um,
       which the loop runs used, is unchanged.
     - ``loop``: 67.8 degrees at worst over the corners and crossings
   * - OR6
     - With the tail 20% low from an ideal bias, Cint x wt fell to 15.7 to
       15.9 mS at 85 C, 1.62 V, R and C high, and the margin without the
       packet was 55.6 to 59.9 degrees at ff, -40 C, 1.98 V, R and C low,
       which is not one of the four crossings.
     - Not shown on the built circuit
     - None. The beta multiplier's own current moves with the corner, and
       at ff, 1.98 V, 85 C, R and C high (its lowest current relative to the
       devices) the loop gives 18.6 mS. The fast and cold cases were run
       once through a scratch configuration (``signoff sim ... loop``):
       68.5 degrees at 1.98 V and 69.7 degrees at 1.62 V, R and C low, with
       at least 78 dB of gain.
     - ``loop`` at the corners and crossings; the fast and cold cases run
       once outside the project
   * - OR7
     - Magic adds 84 aF/um2 of met4 over met3 between the plates of every MIM
       (doc/failures.rst), which the capm plate shields in silicon. Cref was
       sized so that the extracted packet is 2.5 pC, and 98 fF of it is that
       double count, so the packet in silicon would be about 2.40 pC at tt,
       3.9% small. The count per uA then reads 4% high; the ratio and the
       linearity do not move.
     - Serious for the count's gain
     - Open (signoff/pending packet_extraction). Cref units of about
       24.6 um would give 2.5 pC without the double count, while the
       project row packet_tt holds the extracted packet.
     - ``core``: row packet_tt, 2.498 pC extracted at tt
   * - OR8
     - In the dual bench the swap lands a few ns after the rising edge at
       which OUT is read for the residue, so each photodiode's charge of
       that interval goes to the other's reading. Over a swapped pair the
       8:1 ratio then errs by about 15.75 dt/T, and dual_ratio would fail
       for dt beyond about 10 ns over two 128-cycle windows.
     - Minor, in the bench alone
     - None. Over the two 64-cycle windows of dual_ratio each ns moves the
       ratio by about 0.031 points. The transistors read 0.19, 0.25 and 0.15
       points below the two-channel model at tt, ss and ff (CI), which fits
       6, 8 and 5 ns from the read to the swap. The controller's windows
       change at the swap's own edge, so its counts carry no such error.
       Reading the residue at the swap would remove it from the bench
       (signoff/pending dual_swap_read).
     - ``dual``: rows dual_ratio (0.29% at worst, ss) and
       dual_model_agreement (0.25% at worst, ss)
   * - OR9
     - The plan gives the MIM's mismatch as 2.8%/sqrt(area); the reviewer
       read 0.47%/sqrt(area).
     - None
     - Rejected. The kit's model of cap_mim_m3_1 draws its mismatch as
       0.01 x 2.8 x C/sqrt(area in um2), the plan's figure.
     - Reading of sky130_fd_pr__cap_mim_m3_1.model.spice
   * - OR10
     - At ss, -40 C, 1.62 V with the pair's n-well on VDD the tail has
       0.34 V. A bias unit of 2/1 um would lose 4% of its current there and
       one of 1/4 um 21%, which would cut Cint x wt further.
     - Minor
     - None. The tail is ten of the bias's own 4/1 um units, and the loop
       at ss, 1.62 V, -40 C (R and C typical and low) keeps Cint x wt at
       23.8 and 32.5 mS.
     - ``loop`` at the crossings (``make crossings``)
   * - OR11
     - In the reviewer's deck the packet kick was 30 mV with 2 um S_fire
       devices and 62 mV with 8 um ones, so the plan's 56 mV budget holds
       only for some switch size, which the plan does not state.
     - Minor
     - None. The built S_fire devices are 1 um wide, and the extracted core
       gives 105 to 140 mV with its own loads, over the budget
       (signoff/pending kick_budget).
     - ``core``: kick_mv

