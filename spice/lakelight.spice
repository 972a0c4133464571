.subckt lakelight VDD VSS VREF IN CLK DEC D
xbias VDD VSS VBP lakelight_bias
xcore VDD VSS VBP VREF IN OUT P1 P1B FIRE FIREB DUMP lakelight_core
xcomparator VDD VSS OUT VREF CLK DEC lakelight_comparator
xphases VDD VSS CLK D P1 P1B FIRE FIREB DUMP lakelight_phases
.ends
