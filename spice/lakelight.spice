.subckt lakelight VDD VSS VREF IN CLK DEC D
xbias VDD VSS VBP lakelight_bias
xcore VDD VSS VBP VREF IN OUT P1 P1B FIRE FIREB DUMP lakelight_core
xcomparator VDD VSS OUT VREF CLK DEC lakelight_comparator
xphases VDD VSS CLK D P1 P1B FIRE FIREB DUMP lakelight_phases

* wire load estimates
cclk CLK VSS 30f
cdec DEC VSS 10f
cp1 P1 VSS 20f
cp1b P1B VSS 20f
cfire FIRE VSS 20f
cfireb FIREB VSS 20f
cdump DUMP VSS 20f
.ends
