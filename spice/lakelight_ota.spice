.subckt lakelight_ota VDD VSS INP INN OUT VBP

* tail and input pair
* 16 units: tail at 80 uA
XM5 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
* gm/id 15 at 40 uA (0.5 uA/um), short for a small load on sum
XM1 mirror INN tail VDD sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XM2 first INP tail VDD sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

* mirror load
* l = 1 for first-stage gain, gm/id 12 at 40 uA
XM3 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM4 first mirror VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* second stage
* 5 times xm4 at 2.5 times its current, so no systematic offset
XM6 OUT first VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
* 40 units: 200 uA
XM7 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 W=160 L=1 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18

* miller compensation
* about 1.5 kOhm: zero just beyond the output pole with the packet on sum
XR1 first zero VSS sky130_fd_pr__res_high_po_0p69 l=2
* 1.17 pF: wt near 2 pi x 70 MHz at tt
XC1 zero OUT sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1

.ends
