.subckt lakelight_core VDD VSS VBP VREF IN OUT P1 P1B FIRE FIREB DUMP

xota VDD VSS VSS IN OUT VBP lakelight_ota
xdac VDD VSS VREF IN P1 P1B FIRE FIREB DUMP lakelight_dac
xcint OUT IN lakelight_cint

.ends

* 32 stacked pairs of 1.25 pF units: 80 pF
* sum is the middle node, so each unit's lower mim has out on metal3 and the upper one out on metal5
.subckt lakelight_cint OUT SUM
XC1 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC2 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC3 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC4 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC5 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC6 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC7 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC8 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC9 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC10 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC11 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC12 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC13 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC14 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC15 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC16 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC17 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC18 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC19 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC20 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC21 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC22 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC23 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC24 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC25 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC26 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC27 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC28 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC29 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC30 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC31 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC32 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
XC33 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC34 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC35 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC36 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC37 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC38 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC39 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC40 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC41 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC42 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC43 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC44 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC45 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC46 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC47 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC48 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC49 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC50 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC51 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC52 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC53 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC54 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC55 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC56 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC57 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC58 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC59 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC60 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC61 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC62 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC63 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
XC64 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=24.85 L=24.85 MF=1
.ends
