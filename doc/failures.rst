Design failures
===============

Each entry is a first design that did not work, with its cause and the fix
that is in the circuit now. The entries under Layout and Macro were seen on
the drawn blocks, the others on the schematic.

Bias and start-up
-----------------

One NMOS from VDD to the NMOS gate line did not start the bias at ss
   At -40 C the gate-to-gate voltage it saw fell to about 0.6 V, so the device
   sat in weak inversion and the loop stayed near zero current (0.3 nA at
   30 us, a start-up error of 99.998%). It was replaced by a small latch that
   injects current until a sense unit on VBP outruns it.

The first latch came up in its off state
   The sense node coupled up faster than the latch node, which carries about
   120 fF of long-gate load, so the start-up never fired at any corner. MOS
   capacitors to VDD and VSS then set the latch's power-up state. The latch
   itself was replaced after the brown-out failure below.

Long start-up devices with no model
   An nfet of L = 30 um has no model bin, and L = 20 um stops at ss with
   "Pclm not positive". The start-up devices use L = 16 um.

Trapezoidal ringing read as a start-up error
   With a 1 us supply ramp the bias current alternated between 10.5 and
   16.2 uA from one time step to the next, which read as 2.3% at ss. The
   startup bench averages the current over 1 us windows at 30 us and 300 us.

The latch start-up did not re-arm after a brown-out
   Once its sense node was high, nothing pulled it down when the loop current
   collapsed. On the whole circuit at ss, a dip of the supply to 0 V for 2 us
   left the bias and the converter dead 190 cycles later, and the ``rearm``
   bench gives 98.4% at tt (dip to 0.4 V) and 100% on every dip at ss with
   that circuit. The latch is replaced by a sense device that copies the NMOS
   diode (XMS2) against a weak PMOS stack that is never switched off, so the
   injector XMS1 turns on whenever the loop current falls below about 0.3 to
   0.6 uA in the diode (a DC sweep in a hand-written deck, not kept).

A sense stack gated from vbn started slowly and hid the planted fault
   Six L = 16 um pfets with their gates on vbn drew only 20 nA at ff, but at
   ss and -40 C vbn sits near 0.5 V with the loop off, so the stack was weak
   and the bias reached half current only at 20 us. The stack's gate channel
   also coupled the supply ramp into the loop, which then started by itself
   at tt and ff, so the bias started with XMS1 cut and the fault
   ``no_startup`` no longer failed. The gates are on VSS, twelve devices keep
   the standing current under 0.5% of the bias, and a MOS capacitor from VDD
   lifts the start node on a fast supply edge.

Without the start node's capacitor the start-up was slow at ss
   The stack alone took 14.3 us to bring the bias to half current at ss
   against 10.4 us with XMS15.

OTA and core
------------

The loop cannot be opened inside the core
   OUT is one net inside lakelight_core, so no source can be inserted there
   from a testbench. The loop bench closes DC on the real core, and opens a
   copy of it built from lakelight_ota, lakelight_dac and lakelight_cint with
   the same wire loads. Once the core is extracted flat, that copy must be
   built from the extracted netlist.

The first Miller capacitor left wt short at ss
   Cc = 1.6 pF gave Cint x wt of 10.8 mS at ss with 87 degrees of margin to
   spare. Cc is now 1.17 pF (13.8 mS at ss).

Short mirror and second stage lost gain at the ends of OUT's range
   With L = 0.5 um the gain was 69.9 dB at ff with OUT at 0.6 V and 70.4 dB at
   ss with OUT at 1.4 V. L = 1 um for both lifted the worst case to 72.1 dB.

A long nulling resistor cut the phase margin at ff
   Rz of about 2.2 kOhm dropped the margin without the packet to 47 degrees at
   ff. About 1.5 kOhm is used.

The first OTA gain read-out was high
   -v(drive)/v(sum) in the voltage-injection run gave 148 MHz, because the
   injected source drives the load. The OTA gain is now the loop gain divided
   by the feedback factor.

A 1 GH inductor stopped the transient
   The DC-closing inductor made a transient run fail with "timestep too
   small". Transients of the core use 1 H; the AC runs keep 1 GH.

Parallel gate fingers given as one wide device
   One pfet of W = 64 um, nf = 1 carried 20% less than 16 unit devices,
   because the kit's model bins by finger width. Every VBP mirror is given as
   4 um fingers (nf equal to the number of units).

The packet kick at SUM is over its budget
   The plan budgeted 56 mV assuming that OUT holds still when S_fire closes,
   but OUT jumps with SUM in the first nanosecond (+86 mV at tt) before the
   OTA pulls it back. On the extracted core the ``core`` bench reads 76 to
   102 mV over the corners and 61 to 127 mV at the crossings. On the
   schematic no input device turned off, but up to 85% of the tail was
   steered (ff at -40 C, read from the pair's drain currents in a hand run of
   the same deck). The kick is left as it is because the packet depends only
   on where plate A starts and ends. SUM stays between about -11 mV and
   +127 mV, so no junction on SUM conducts, it is back within microvolts of
   its settled value by the end of P2, and the kick is the same at 10 nA and
   10 uA. On the schematic ``packet_growth`` followed the SUM lag
   (I_pd/Cint)/wt alone to within 0.002 points. On the extracted core it is
   about 0.02 points higher. The 22 fF from plate A to OUT is the likely
   cause, but no run has isolated it.

The loop gain at the top of OUT's range missed 60 dB at a crossing
   With the loop deck taking each corner's supply, the crossing of ff
   transistors with 1.62 V and 85 C reads 54.5 dB with OUT at 1.4 V, where
   the second stage's PMOS source has 0.22 V left. The first crossing runs
   had read 72.2 dB because the deck ran at 1.8 V. It is not mended: the OTA
   is to be redesigned for the supply budget of the two-channel converter,
   and the case stands in signoff/pending until then.

Comparator and phases
---------------------

SR latch on the StrongARM outputs gave wrong decisions at 1 mV
   The NAND latch's gate capacitance depends on its held state, so it loaded
   the two outputs unequally and gave hysteresis. Inverters now buffer the
   StrongARM outputs.

Kickback became an offset
   With INP behind 1 kOhm and 3.5 pF and INN on the stiff VREF, common-mode
   kickback gave 0.25 mV of offset and the 0.2 mV cycles failed. NMOS
   cancelling devices on both inputs, clocked by CLK, return the charge.

Long-channel inverter delays spread too far over the corners
   Their delay at ss and -40 C was 1.65 times that at ff and 85 C, so a
   non-overlap of 6 ns at ff left a phase under 85 ns at ss. Poly RC delays
   spread by about 1.3 and are used.

Too many gates between CLK fall and FIRE
   With 14 gates in that path the phase at ss was 83 ns while the
   non-overlap at ff was 7.4 ns. The RC networks and the FIREB gate are fed
   directly, which removed four gates and gave 86.5 ns.

The FIREB to FIRE break was short at ss
   With R2 of 40 um it was 5.75 ns, because the PMOS-capacitor node is slow
   at ss. R2 is 44 um.

The kit hides ngspice's min and max
   The kit defines .func min and max, which shadow the control language's
   own, so the benches use vecmin and vecmax.

Benches
-------

OUT read 1 ns before the clock edge was still ringing in the core bench
   S_fire opening leaves the loop ringing, so 1 ns before the CLK rise SUM sat
   at +41 uV instead of its settled -9 uV, and a fire after a dump read 51 uV
   differently on OUT from a fire after a fire. ``packet_growth`` came out
   0.034% instead of 0.056% at tt. The ``core`` bench reads OUT 5 ns after
   the edge, where the difference is about 1 uV. The ratio measurement
   (lakelight/measure.py) still samples 1 ns before the edge, which moves
   the ratio by about 0.004% through the packet step that scales the
   residue. It is left 1 ns before the edge, ahead of the comparator's own
   kick at the edge in the whole circuit. A later sample point was not tried
   there.

A measure keeps seven digits
   ngspice's meas results keep 7 significant digits, 0.1 uV on a 1 V node.
   The ``core`` bench measures OUT - 1 V and plate A's shortfall as vectors of
   their own.

Reset released on the active clock edge
   The first whole-circuit deck released RST_N at a CLK fall, which is the
   decision flop's active edge. RST_N now rises at a CLK rise in every bench.

A coarse time step let the StrongARM resolve the wrong way
   In the first whole-circuit runs the comparator decided against OUT in 8 of
   79 cycles, some with OUT 80 mV below VREF. ngspice took steps of about
   240 ps across CLK's edge at the default reltol of 1e-3, while the latch
   regenerates in tens of ps. The loop still balanced on average, so the ratio
   alone did not show it. reltol = 1e-4 is set for every run, which cost about
   30% more time points, and the ratio bench now counts decisions that
   contradict OUT by more than 2 mV (row ``decisions``, at most 0).

The loop bench ran every corner at 1.8 V
   The loop deck keeps its own ``.param vdd=1.8`` for hand runs, and in a
   command bench that line comes after the header's, so ngspice took the later
   one and the ss and ff runs were made at 1.8 V. The bench now sets the
   line to the corner's supply and stops if the deck has no such line. At the
   right supplies the loop gain is at least 72.1 dB (ss) and the phase margin
   at least 71.6 degrees (ff), against 72.2 dB and 71.8 degrees before.

ngspice's extreme values carry their location
   ``meas ... max`` prints ``out_high = 1.80 at= -0.029``, which the figure
   reader did not take as a figure, so the first model run stopped with no
   output swing. The reader drops a trailing ``at=`` before it matches.

Layout
------

Input-pair dummies with their gates on VDD failed LVS
   LVS drops a dummy only when its drain, gate and source share one net, so
   dummies with the gate on VDD and the rest on tail counted as extra pfets.
   The dummy fingers now have gate, source and drain all on tail.

Mirror end dummies failed LVS for the same reason
   With the gate on VSS and source and drain on the mirror node they were
   extra devices. The mirror is interdigitated ABBA without end dummies.

A via4 beside a MIM's via3 broke Magic's rules
   Magic reported "MiM cap contact width < 0.32um" where a via4 landed next to
   the capacitor's via3 grid. The via3 grid is kept 1.5 um clear of every
   via4.

Contact strips over bare field passed every check
   A row helper drew 41 contact strips for 20 fingers of the second stage's
   current source. Neither DRC deck nor LVS flags a contact over field, and
   the extra strips only joined buses. The helper now asserts its strip count,
   and the PMOS ring shrank from about 57 um to 30 um wide.

Plate A couples 22 fF to OUT
   Shortening plate A's met5 route over Cint from about 190 um to about 50 um
   left 22 fF, most of it side and fringe coupling between the Cref and Cint
   plates. It is open. ``packet_growth`` reads about 0.02 points more on the
   extracted core than on the schematic (0.080% against 0.061% at ss), which
   leaves 20% of its limit.

Magic adds 4.2% to every MIM capacitor
   In the extracted netlist every MIM unit carries a second capacitance
   between its plates, Magic's 84.03 aF/um2 of met4 over met3 times the capm
   area: 52.9 fF on a 24.85 um unit, and still 53.9 fF with met4 cut down to
   small pads. Cint therefore reads about 41.7 pF, Cref about 2.6 pF and the
   Miller capacitor about 1.22 pF. The extra charge is the same share of Cint
   and Cref, so the packet count and the ratio rows do not move to first
   order, while the packet step on OUT is the same and the OTA's unity-gain
   frequency reads about 4% low. The extracted rows are judged on this
   netlist as it is.

Dropping the cell includes broke the startup and ota decks
   The decks' own ``.include`` lines were removed together with the kit
   paths, but lakelight_ota is no cell of its own, so signoff did not supply
   it and startup and ota stopped with "unknown subckt lakelight_ota". The
   decks that load the bias with the OTA (startup, rearm, ota) include
   spice/lakelight_ota.spice by a relative path again.

The first rearm deck printed a wrong worst error
   Taking the worst of the three dips with ``vecmax(vector(...))`` printed 0
   and 222. The deck compares the three errors with plain ``if`` statements.

The layout script failed in a fresh clone
   It wrote build/layout/lakelight_core.gds without creating the folder, which
   existed only in the working tree, so CI stopped after 48 s. The script
   creates the folder.

make plots failed like the first make demo
   It ran ``signoff sim`` on the ratio bench, which exits 1 while
   model_agreement is not measured. It now runs the ratio bench through
   ``make demo``'s command and plots its waveforms.

A deck rerun by hand gave other figures
   Rerunning a run's ``run.log.cmd`` by hand gave a packet growth of 0.068%
   at ss instead of 0.061%, because signoff passes SPICE_USERINIT_DIR (with
   ``ngbehavior=hsa``) in the environment and the recorded command does not
   show it. A hand rerun must set that variable to the run's spice folder.

make demo read the waveforms of an earlier run
   signoff refused the demo's out folder, which held files of a run made by an
   earlier signoff, and the demo went on to read the old waveforms in it and
   printed their readings as if they were new. The demo now removes its own
   folder first and stops when signoff exits with an error.

A repeated time stamp stopped a mismatch run
   In one mismatch sample of the ratio bench at tt, ngspice took steps of
   femtoseconds at the end of a falling clock edge, shorter than the printed
   precision, so wrdata wrote the same time stamp on consecutive rows and the
   reader refused the waveform as one whose time does not increase. The
   reader keeps the last row of a repeated time stamp and refuses only time
   that runs backwards.

Wrong decisions under mismatch are the comparator's offset
   With mismatch, the ratio and offset runs count 12 to 168 decisions that
   contradict OUT by more than 2 mV, all of one sign in each sample. OUT at
   those edges sits between 45 mV below and 16 mV above VREF, which is the
   StrongARM's offset in that sample. The offset only moves OUT's operating
   point, and the reading is counts plus residue, so neither the ratio nor
   the intercept carries it. The row ``decisions`` is judged on the ratio
   runs without mismatch, where any such count is a simulation fault.

Model
-----

The first model runner swapped fire and dump cycles
   It read the decision flop's output in the same time step as the falling
   clock edge that updates it, so each cycle was booked with the decision of
   the cycle before, and a packet seemed to move OUT up. The runner samples
   fire just before the rising edge.

The first packet deck stepped D on the rising edges and stopped a cycle early
   The phases take D at the falling edge, so its packets landed a cycle late,
   and the run ended before the last edge that the clamp reading needs. The
   deck steps D 1 ns after the falling edges and runs to 4.55 us.

A model with the tracking term alone missed the extracted ratio by 0.015 points
   On the extracted core the 8:1 ratio reads 0.054% low. The tracking term
   (I_pd/Cint)/wt accounts for 0.039 points of it, which matches the SUM lag
   that the ratio bench reads at the end of P2 (0.458 and 0.070 mV at tt).
   The rest comes from the 22 fF that the extraction finds between plate A
   and OUT. OUT ramps by I_pd T/(2 Cint) between the opening of S_ref and that
   of S_fire, and plate A's coupling to OUT adds that much charge to each
   packet, 0.0176% at 8 uA against 0.0022% at 1 uA. The model carries the
   term with the coupling read from the extracted netlist, and agrees with
   the transistors within 0.003 points at tt.

SUM has no clamp above VSS in the model
   When D is held at 1 by force, OUT sits at its low rail and the model's SUM
   rises to about +0.2 V with nothing to stop it, as in the circuit, where no
   junction on SUM is forward biased in that direction. Only the controller
   bench's forced runs reach that state.

Controller and flow
-------------------

A clock tree of clkbuf_16 doubled the whole-circuit runs
   The flow's first clock tree put two clkbuf_16 (40 transistors each) on the
   decision flop's branch. With that routed path a 250-cycle ratio run took
   10.9 CPU minutes at tt against 5.4 with the stand-in path. The flow's tree
   is limited to clkbuf_2 and clkbuf_4 (CTS_BUF_LIST), which sixty registers
   at 5 MHz do not miss.

The fire bound was converted with the stand-in path's ratio
   OpenSTA reads the stand-in path 1.675 times longer than ngspice at ss, and
   the routed path only 1.580 times, so a routed path at the old 5.02 ns bound
   could have taken 3.03 ns in ngspice and missed fire_delay while the flow's
   slow setup row passed (design review MR1). The bound is converted with the
   routed path's own ratio, 4.73 ns slow and 3.76 ns fast.

CI took 42 minutes with the model and the controller in
   The first CI run with every bench and the planted faults passed in 42
   minutes (2,526 s) on 8 cores. The 18 whole-circuit runs of the ratio and
   offset benches took 27 minutes together, and the model fault reran the
   ratio bench at three corners in another 12. Magic writes each of the core's
   87 fingers as a device of its own. Merging them into the 13 devices of the
   schematic (layout/merge_fingers.py), with every wiring capacitance kept,
   cut a 60-cycle run from 98 s to 61 s with the same number of time points.
   The 8:1 ratio error at tt went from 0.05335% to 0.05356%, in a run that
   also had the routed path's wiring from a later flow run. The converter's
   configuration simulates the merged netlist, and CI then passed in 21.2
   minutes.

The planted short-channel fault stopped the run instead of failing a row
   With the core's merged netlist named by the ``extracted`` key, signoff
   checks it against the schematic in every run, so a patch to the OTA's
   schematic alone made every loop run refuse the netlist, which is a crash
   and no catch. The fault now shortens XM6 in the schematic and in the
   layout script alike and rebuilds the extraction (``make extract``), and
   the loop gain at ff falls to 58.0 dB.


Macro
-----

FIRE was shorted to VREF in the channel under the core
   The first macro placed the phases 3 um right of IN's shield. Once the
   phases were drawn, their FIRE pin landed 0.26 um from the core's VREF port,
   and the two met3 lines ran over each other between the VREF track and FIRE's
   track. Both DRC decks passed, because the shapes merged, and LVS of the
   macro found VREF carrying FIRE's gates. The macro script now checks every
   line that rises from the phases against every line that drops from the
   core's ports and moves the phases right in 0.1 um steps until none meets.

The bias's inner probes failed on its extraction
   The startup and rearm decks printed the start-up branch's current from
   ``@m.xbias.xms1...``. An extracted bias has its devices renumbered, so
   both decks stopped with an ngspice error at every corner. The probes are
   gone. The start-up branch's current was recorded on the schematic (56 nA
   standing at tt), and the settle error with its 100% rule still catches a
   bias that never starts.

A planted schematic fault no longer matched the drawn bias
   no_startup moved XMS1's drain in the schematic alone. With the bias drawn
   and simulated from its extraction, signoff compares the two first, so the
   fault would have stopped the run instead of failing the startup row. The
   patch now moves the drain in the layout script too and rebuilds the
   extractions.

The decision path is slower in the macro's configuration than in fire_timing
   A configuration of kind analog simulates the kit's standard cells from
   their extracted layout, with wiring capacitance, while the converter's
   configuration (kind models) simulates them from the kit's SPICE netlist
   without it. Through the routed decision path, CLK fall to D reads 2.33 ns
   at ss on the extracted macro in its own configuration (macro bench),
   against 1.74 ns in the converter's ratio runs and 1.73 ns in fire_timing,
   which both use the bare cells. The SDC bound first scaled from
   fire_timing (4.60 ns at ss) would have let a routed path that meets it
   take about 4.2 ns with extracted cells, over fire_delay. The bound is now
   scaled from the macro bench's figure (3.29 ns slow, 2.74 ns fast), and the
   macro's configuration holds the fire timing to the same limits as the
   converter's rows fire_delay and fire_margin.

The drawn comparator decides 2 to 5 times slower
   About 10.5 fF of wiring on np and nm and 17.7 fF on om and op take its
   delay after CLK rises from 1.29 to 6.44 ns at ss (0.59 to 2.51 ns at tt).
   That is far inside the 100 ns before the decision is taken, and the row
   comparator_errors is met at every corner. With 0.01 fF between np and
   nm moving the threshold by about 0.1 mV, the block is drawn as a mirror
   image with its twists at least 8 um apart and trim stubs set on Magic's
   extraction. Its margin at ss is thin: an added input offset of -0.15 mV
   makes a decision error there, as on the schematic.

The phase drivers' edges passed 1 ns at ss
   The drawn phases give 1.05 to 1.09 ns rising edges into 100 fF at ss
   (0.97 ns on the schematic), from about 7 to 10 fF of wiring on each output
   and the junctions of the split fingers. No row judges the edge, and the
   non-overlap stays above 7 ns. The sizing comment now says about 1 ns.

Second channel
--------------

The channels' gains differ by the OTA's offset, not by Cref
   With both photodiodes at 4 uA and swap off, six mismatch samples at tt
   read the channels 0.03 to 0.57% apart (``dual_match``), over the plan's
   0.5% in one sample, where the plan expected about 0.11% (one sigma) from
   the Cref units alone. Each packet is Cref (VREF - V_os), because plate A
   leaves VREF for a SUM that the OTA holds at its own offset, and the
   offset under mismatch is 2.4 mV sigma at tt (``loop`` bench, six samples,
   -1.8 to +4.0 mV), mostly from the NMOS mirror. Swap mode cancels it, and
   the pairs agree within 0.0054%. The fix is an OTA with a larger mirror,
   which belongs to the OTA's redesign at the dual's budget, so the row
   channel_match stands in signoff/pending.

The dual converter draws 602 uA
   It repeats the OTA of 280 uA, so the dual draws 602 uA at tt with both
   channels at 8 uA, against the 500 uA of the specification's row for one
   converter (design review XR4). The row dual_supply_tt stands in
   signoff/pending until the OTA at the dual's budget.

CI took 46 minutes with the dual converter's rows
   The first CI run with the dual's benches took 46.5 minutes on 8 cores, the
   converter's rows 38 of them. Every bench started all its runs at once, so
   about 40 ngspice processes shared the 8 cores and each run took half as
   much CPU again as alone (a dual run of 284 cycles took 14 CPU minutes
   against 9.1). Eight copies of one deck at once cost 5% more each than one
   alone, in a trial outside the project. The benches now take one of as many
   slots as there are cores for each ngspice run (lakelight/decks.py), the
   dual's 8:1 ratio is read over two 64-cycle windows, the six mismatch runs
   left CI for ``make dual-match``, and the dual bench removes the waveforms it
   has read but the one that the datasheet's plot needs, since every planted
   fault copies the build, which had grown to 1.6 GB.

Runs that waited for a slot were lost to subprocess's own reaping
   With the slots in place, a planted fault's ratio bench stopped with "No
   child processes". The runner kept only each run's process id, and
   Python's subprocess module reaps the finished children of Popen objects
   that were dropped whenever it starts another process, so a run that ended
   before a later one started was never seen by wait4. The runner now keeps
   each Popen object until it has reaped it (tests/test_decks.py starts more
   quick runs than slots).

A 48-cycle crosstalk window read the measurement, not the crosstalk
   With B at 1 uA over 48 cycles (3.6 packets), the steady overload read
   0.043% at tt, over 64 cycles 0.013%, and over 128 cycles 0.007%. A decision
   of B that moves by one cycle between the two runs changes the count by one
   and the residue by one packet's OUT step, which differs from the mean step
   of the window by a few tenths of a percent. The crosstalk runs use 128
   cycles.

Windows in sequence carried ngspice's own error into the crosstalk
   The first crosstalk bench stepped A through 10 nA, 10 uA, a burst and a
   steady overload in four 64-cycle windows of one run and compared B's
   reading in each with the first. B's readings then differed by up to
   0.017% at ss and 0.020% at ff, so overload_crosstalk missed at ff. At the
   default tolerance ngspice holds OUT to about 100 uV, where 0.02% of B's
   4.8 packets is 60 uV. Each case now has its own run with the same B, whose
   numerical error follows B's own waveform, and the worst figure fell to
   0.006% at ff.

Moving the channel logic into its own module lost the fire buffers in the flow
   Once the decision flop and its buffers sat in lakelight_channel, the flow
   flattened their names to channel.fire_buffer and channel.count_buffer,
   keep_buffers.tcl found no cell, the flow upsized fire_buffer and replaced
   count_buffer by its own buffer, and the flow bench refused the netlist.
   The flow's scripts now find the cells under the prefixed name or the bare
   one, and the single controller's routed path was written again.

A narrow middle clamp left charge in the swap paths
   With the clamp nfets of the swap block at 0.42 um, about 400 aC moved
   between the photodiode and a summing node at each swap, because the charge
   that a clamp releases into the middle node as it opens did not balance
   what the switches leave there as they open. At 1.1 um the two about
   cancel (45 aC in the same sweep, which is not kept).

OTA at the dual's budget
------------------------

The plan's gm/ID of 20 for the input pair is out of reach
   The kit's 1.8 V PMOS at L = 0.5 to 2 um peaks near gm/ID 16 at about
   0.3 uA/um (``make gmid``); above that the tables jump to currents of a few
   nA/um. The pair stays 80 um wide at 23 uA a side and moves to L = 1, which
   also gives the first stage the gain that OUT at 1.4 V needs at ff, 1.62 V,
   85 C (66.4 dB with L = 0.5 and 69.3 dB with L = 1, loop bench on the
   schematic core with an early second stage).

The first cut of the new OTA lost its phase margin with the extracted loads
   With XM6 at 100 uA, Cc of 0.9 pF and Rz of 3.1 kOhm, the loop's
   phase margin without the packet was 63.7 degrees at ss, 1.62 V, -40 C with
   R and C low on the schematic, and 58.4 degrees once the core's extracted
   wiring was on the loop's open copy (487 fF from OUT to the substrate under
   the met3 plate), in scratch configurations of the loop bench. A smaller Rz made it worse (53.8 degrees at 2.4 kOhm).
   Without the packet the loop crosses over near 85 MHz, against 62 MHz with
   it, where node first and the mirror add their lag. XM6 now carries 120 uA,
   Cc is 1.1 pF and Rz 3.35 kOhm, which gives 67.8 degrees there and keeps
   Cint x wt at 18.1 mS at ss.

A 30-finger row of XM7 broke the latch-up rule
   Drawn as two rows of 30 fingers of 8 um, XM7's middle fingers sat more
   than 15 um from the n-tap ring (Magic's LU.3). XM7 is drawn in rows of at
   most 20 fingers, and its diode takes the end of the shortest row.

Cref left the array's centre
   With Cint stacked, metal5 over every Cint unit is OUT, so plate A could
   no longer leave the centre on metal5, and metal4 in the 2 um gaps is SUM
   and within 1.34 um of a capm2. Cref is now the lowest two units of the
   right-hand column, right above its switches, with two dummies above it on
   a VSS plate of their own. Plate A runs on metal4 under the array, and its
   extracted coupling to OUT fell from 22 fF to 0.6 fF.

packet_growth was read inside the loop's ringing
   The core bench read OUT 5 ns after the clock edge, 12.5 ns after the fire
   switch opens, where the loop still rings by a few microvolts on OUT. The
   residue differed between 10 uA and 10 nA and between the schematic and the
   extracted core (the 357 fF from OUT to the substrate changes the ring), so
   the figure moved by up to 0.03%. With the final OTA it read 0.117% at ss,
   over the 0.1% limit, against 0.056% from a quiet reading. Scratch runs at
   tt showed the cause: removing that capacitor, or reading 80 ns into the
   cycle, brought the extracted and the schematic core to the tracking term
   (0.041% and 0.044%), while a tighter reltol or a 20 ps step moved the old
   reading by under 0.002%. The bench now reads OUT 80 ns into each cycle.
   The same runs showed SUM stepping by about 150 uV at P1's edge on the
   extracted core, against under 10 uV on the schematic, dying away by 50 ns
   into the cycle. Plate A's 2.5 fF to SUM may cause it, which was not
   checked.

Doubling Cint did not lower the packet kick
   The plan expected half the kick at SUM from twice the Cint. When S_fire
   closes, Cref's charge arrives within a few ns, and at that instant Cint is
   in series with OUT's own 0.5 pF, so its size barely counts. What counts is
   how fast the OTA answers, and wt is now about half. The kick rose from 76
   to 127 mV to 105 to 140 mV over the corners (core bench, extracted core).
   The packet depends only on where plate A starts and ends, and SUM settles
   within microvolts by the end of P2, so the kick is left (signoff/pending
   kick_budget).

A planned flag of the dual controller's bench held only by chance
   The bench expected no overrange for the pair of 2^16 windows at 10 uA and
   9 uA, whose next pair starts with 13 uA. A channel whose run of fire
   cycles is still open at the pair's end runs on into that overload, passes
   16 and flags the pair as well, as the rule of XR3 says. That happens
   whenever the pair's last cycle fires, which at a density of about 0.7 is
   the likelier case. The
   model with 40 pF had ended the pair on a dump cycle, and with 80 pF the
   first CI run failed that one check. The bench's recount, which follows the
   rule cycle by cycle, had the flag right, so the pair's flags are now left
   to the recount (253 checks). The planted fault dual_count_wrong_channel
   still fails 15 of them.

CI sits at its half hour
   With the new core, .ci/run took 28.5 minutes on 03ac269 and 30.4 minutes
   on c7ec83a and 30.1 minutes on 5ef1873, whose benches are the same, in
   fresh clones on 8 cores. The
   converter's configuration is bound by CPU: its rows took 23.2 and 25.0
   minutes with every core busy, and the dual bench's 18 runs of 5 to 6.5 CPU
   minutes each are about 90 of those CPU minutes. In one attempt the dual
   bench took the ngspice slots ahead of the other benches, which left the
   offset runs to end the configuration instead, and CI took 31.8 minutes,
   so it was taken back. The aim is not met in every run (signoff/pending
   ci_time).

The whole-circuit runs took two threads each
   On b5e6dcd, which changed only documents, .ci/run took 48.3 minutes and
   failed: the dual bench had not finished at tt and ff after its 40
   minutes, and at ss its runs took 11.6 to 14.3 CPU minutes against the 5
   to 6.5 of earlier runs. The decks that lakelight/benches.py and
   lakelight/dual.py write, and benches/fire_timing.sp, did not set
   num_threads, so ngspice ran each with its default of two OpenMP threads,
   and a slot a core put 16 threads on 8 cores. Alone on an idle machine the
   dual bench's supply run took 198 CPU seconds in 102 s with two threads
   and 110 CPU seconds in 111 s with one, and the two wrote the same
   waveforms byte for byte (scratch runs outside the project). Every deck
   now sets num_threads=1, as the block benches did. On 5286770 .ci/run then
   passed in 39.1 minutes with the same figures. Its dual runs still took 7.1
   to 11.3 CPU minutes each, more than the 5 to 6.5 of earlier runs, and the
   dual bench ended 32.3 minutes after it started at tt, 7.7 minutes inside
   its time-out (signoff/pending ci_time). The next entry gives the cause.

The benches ran past their time-outs on a slower host
   CI on a8addb7, whose circuits and benches are those of 5286770, failed
   after 48.2 minutes: the converter's configuration failed its spec check,
   and its faults check said that spec:model_error fails without the planted
   fault too. The five drawn blocks' configurations passed. CI keeps only the
   end of its output, and that end did not name the rows that failed. The
   same deck, the dual bench's supply run at tt as 5286770's CI wrote it,
   took 117 CPU seconds in that CI with every slot busy, 110 s alone on an
   idle machine the day before, and 153 s and then 202 s alone on the same
   idle machine fifteen minutes apart, and 191 to 214 s beside six copies of
   itself (scratch runs outside the project). The host's speed thus moves by
   close to two from hour to hour, and the converter's rows, bound by CPU at
   about 277 CPU minutes, took 33 minutes at the fast end. The command
   benches' runs queue for one ngspice slot a core, so each bench's time
   includes its wait on the others, and at the slow end the last of them
   pass 40 minutes; 48.2 minutes fits a spec check cut at 40 minutes, with
   the faults and the build, but the rows that failed were not seen. The
   slowing of the dual runs in the previous entry is the same cause. The
   dual, ratio, offset and linearity benches may now take 80 minutes and the
   macro bench 40, and make test runs pytest and prints signoff/pending
   whatever signoff's verdict and ends with every configuration's verdict
   lines and the items that failed. Three ratio runs at tt on the extracted
   macro with ngspice's numerics moved (maximum step 1.9 ns, the default
   solver in place of KLU, reltol 5e-5; scratch signoff sim runs outside the
   project) gave model_error 0.0048, 0.0055 and 0.0036 points against
   0.0051, so the row's figure is not near its 0.01 limit through ngspice's
   own error.
   On 95cbc3d, with the new time-outs, .ci/run passed in 56.0 minutes and
   395 CPU minutes, with the same figures, on the slower host (dual runs of
   3.2 to 15.6 CPU minutes); there the dual bench took 45.5 minutes at tt
   and 48.1 at ff, and the macro's spec check 19.2 minutes, so the former
   time-outs of 40 and 20 minutes would have failed that run. In that run the
   dual bench's first runs at tt started about 27 minutes after the spec
   check did, since the slots go to whichever bench polls first when one
   comes free; a bench can thus wait behind all the others, and the order
   of the slots was not changed (signoff/pending ci_time).
