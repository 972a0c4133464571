.subckt lakelight_dac VDD VSS VREF SUM P1 P1B FIRE FIREB DUMP

* cref, two units of about 1.19 pF
* 24.15 um square: with plate a's wiring the packet is 2.5 pC at tt
XC1 plate_a VSS sky130_fd_pr__cap_mim_m3_1 W=24.15 L=24.15
XC2 plate_a VSS sky130_fd_pr__cap_mim_m3_1 W=24.15 L=24.15

* s_ref
* lvt in its own n-well on VREF: a transmission gate at 1.0 V is at threshold at ss, -40 C
* w = 5: about 2.3 kOhm at ss, -40 C, 1.62 V
XMR1 plate_a P1B VREF VREF sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* s_fire, t-switch
* XMF3 holds the middle node on VSS while open, so XMF2 sees no drain-source voltage and cannot leak into SUM.
* w = 1: under 1 kOhm each, small junction on plate_a
XMF1 middle FIRE plate_a VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2 SUM FIRE middle VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF3 middle FIREB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* s_dump, same device as XMF1 so plate_a sees the same junctions in fire and dump cycles
XMD1 plate_a DUMP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
