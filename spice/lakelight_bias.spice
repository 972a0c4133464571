.subckt lakelight_bias VDD VSS VBP

* pmos mirror, every device one vbp unit
* 2 units: 10 uA into the nmos diode
XMP1 vbn VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 vbn VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 units, diode: sets vbp at 5 uA a unit
XMP3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos pair, 1 to 4
* l = 2: moderate inversion at 10 uA
XMN1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 VBP vbn rs VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 VBP vbn rs VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 VBP vbn rs VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN5 VBP vbn rs VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* about 8.5 kOhm: 5 uA a unit at tt
XR1 rs VSS VSS sky130_fd_pr__res_high_po_0p69 l=17

* start-up latch
* While xs is high, XMS1 pulls current out of vbp and XMS3 holds sense low.
* Once the loop runs, the sense unit outruns XMS3 and the latch drops xs. Every start-up device then carries leakage only.
* l = 16: about 3.5 uA at tt, equal so the trip point tracks
XMS1 VBP xs VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3 sense xs VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 unit: trips once the loop carries more than XMS1
XMS2 sense VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 xs sense VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5 xs sense VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-up state
* The supply ramp must lift xs ahead of sense, against the gates of XMS1 and XMS3 (about 120 fF).
* XMS6 (about 300 fF of gate) couples xs to the supply, and XMS7 (about 35 fF) holds sense to ground.
XMS6 VDD xs VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS7 VSS sense VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
