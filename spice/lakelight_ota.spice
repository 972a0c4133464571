.subckt lakelight_ota VDD VSS INP INN OUT VBP

* tail and input pair
* 10 units: tail at 50 uA
XM5 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
* gm/id near 15 at 23 uA (0.29 uA/um); l = 1 for first-stage gain at ff, 85 C
XM1 mirror INN tail VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XM2 first INP tail VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

* mirror load
* 3.1 uA/um, the density of xm6
XM3 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM4 first mirror VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* second stage
* 4.8 times xm4 at 4.8 times its current: no systematic offset, and node first stays small
XM6 OUT first VSS VSS sky130_fd_pr__nfet_01v8 W=38.4 L=1 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
* 24 times its diode: 120 uA at 0.21 uA/um, under 0.12 V of saturation voltage at ff, 1.62 V, 85 C
XM7 OUT gate7 VDD VDD sky130_fd_pr__pfet_01v8 W=576 L=1 nf=72 ad=83.52 as=85.84 pd=596.88 ps=613.46

* own bias of xm7
* one vbp unit, 5 uA, turned by an nmos mirror into a wide pmos diode
XM8 down VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9 down down VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 gate7 down VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fingers as wide as xm7's, drawn in one of its rows
XM11 gate7 gate7 VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16

* miller compensation
* about 3.4 kOhm: the zero sits near the output pole with the packet on sum
XR1 first zero VSS sky130_fd_pr__res_high_po_0p69 l=6
* about 1.1 pF: wt near 2 pi x 48 MHz at tt with the packet on
XC1 zero OUT sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1

.ends
