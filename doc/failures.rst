Design failures
===============

Each entry is a first design that did not work, with its cause and the fix
that is in the circuit now. All were seen on the schematic.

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
   capacitors to VDD and VSS now set the latch's power-up state.

Long start-up devices with no model
   An nfet of L = 30 um has no model bin, and L = 20 um stops at ss with
   "Pclm not positive". The start-up devices use L = 16 um.

Trapezoidal ringing read as a start-up error
   With a 1 us supply ramp the bias current alternated between 10.5 and
   16.2 uA from one time step to the next, which read as 2.3% at ss. The
   startup bench averages the current over 1 us windows at 30 us and 300 us.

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
