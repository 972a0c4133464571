.subckt lakelight_dual VDD VSS VREF INA INB CLK SWAP DECA DECB DA DB
xbias VDD VSS VBP lakelight_bias
xswap VDD VSS INA INB SUM_A SUM_B SWAP lakelight_swap

* channel a
xcore_a VDD VSS VBP VREF SUM_A OUT_A P1_A P1B_A FIRE_A FIREB_A DUMP_A lakelight_core
xcomparator_a VDD VSS OUT_A VREF CLK DECA lakelight_comparator
xphases_a VDD VSS CLK DA P1_A P1B_A FIRE_A FIREB_A DUMP_A lakelight_phases

* channel b
xcore_b VDD VSS VBP VREF SUM_B OUT_B P1_B P1B_B FIRE_B FIREB_B DUMP_B lakelight_core
xcomparator_b VDD VSS OUT_B VREF CLK DECB lakelight_comparator
xphases_b VDD VSS CLK DB P1_B P1B_B FIRE_B FIREB_B DUMP_B lakelight_phases

* wire load estimates
* the extracted single macro has 2 to 22 fF from these nets to VSS, and the dual's nets run about twice as far
cvbp VBP VSS 40f
cclk CLK VSS 60f
cswap SWAP VSS 20f
csum_a SUM_A VSS 10f
csum_b SUM_B VSS 10f
cout_a OUT_A VSS 20f
cout_b OUT_B VSS 20f
cdeca DECA VSS 10f
cdecb DECB VSS 10f
cp1_a P1_A VSS 20f
cp1b_a P1B_A VSS 20f
cfire_a FIRE_A VSS 20f
cfireb_a FIREB_A VSS 20f
cdump_a DUMP_A VSS 20f
cp1_b P1_B VSS 20f
cp1b_b P1B_B VSS 20f
cfire_b FIRE_B VSS 20f
cfireb_b FIREB_B VSS 20f
cdump_b DUMP_B VSS 20f
.ends
