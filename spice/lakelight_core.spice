.subckt lakelight_core VDD VSS VBP VREF IN OUT P1 P1B FIRE FIREB DUMP

xota VDD VSS VSS IN OUT VBP lakelight_ota
xdac VDD VSS VREF IN P1 P1B FIRE FIREB DUMP lakelight_dac
xcint OUT IN lakelight_cint

.ends

* 32 units of 1.25 pF, the unit of cref: 40 pF
.subckt lakelight_cint TOP BOTTOM
XC1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC2 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC3 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC4 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC5 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC6 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC7 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC8 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC9 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC10 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC11 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC12 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC13 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC14 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC15 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC16 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC17 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC18 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC19 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC20 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC21 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC22 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC23 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC24 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC25 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC26 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC27 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC28 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC29 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC30 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC31 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC32 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
.ends
