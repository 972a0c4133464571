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
       design current. The start-up branch current at 300 us is printed.
     - ``startup``, and the planted fault ``no_startup``
   * - DR5
     - 15 uA for half a window and then 5 uA rails the integrator. The excess
       charge returns through the SUM junction uncounted, the count reads
       8.75 uA for a true 10 uA, and no overrange is flagged.
     - Serious
     - The controller also flags overrange when D stays 1 for more than 32
       cycles in a row.
     - Controller bench, half-window overload (not built yet)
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
     - ``model_agreement`` (not built yet)
   * - DR9
     - The first window after a reset with light present carries about 4 extra
       counts, the charge drawn while the loop was held.
     - Minor
     - valid rises from the second window after reset, and benches run at
       least 25 warm-up cycles.
     - Controller bench, reset sequence (not built yet)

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
     - Flow bench (not built yet)
   * - CR3
     - The kit's flow platform carries only the typical library. The stand-in
       times to 2.03 ns at ss_n40C_1v60 but 1.68 ns at ss_100C_1v60, so a
       flow that takes the hot slow library reads 17% low.
     - Minor
     - The flow names ss_n40C_1v60 for the max-delay check and ff_n40C_1v95
       for hold.
     - Flow bench (not built yet)
   * - CR4
     - No whole-circuit run places D near its bound. The stand-in gives
       1.2 ns at ss and 0.5 ns at ff against 3 ns.
     - Minor
     - A crossing run lengthens the path with kit delay cells until D arrives
       at 3 ns at the fast corner.
     - Crossing run (not run yet)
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
     - Whole-circuit benches; controller reset test (not built yet)
