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

* start-up
* XMS2 copies the nmos diode and works against a weak pfet stack, so start is high only while the loop carries almost no current.
* start then turns on XMS1, which pulls VBP down. The stack is never switched off, so the start-up re-arms after any supply dip that stops the loop.
* l = 16: about 3.5 uA at tt with start at vdd
XMS1 VBP start VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* w = 0.42, l = 2: outruns the stack above about 0.4 uA in the nmos diode at tt (0.26 uA at ss)
XMS2 start vbn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 12 in series, l = 16 each: 56 nA at tt, under 0.5% of the bias current at every corner
XMS3 pull1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4 pull2 VSS pull1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5 pull3 VSS pull2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS6 pull4 VSS pull3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS7 pull5 VSS pull4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS8 pull6 VSS pull5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS9 pull7 VSS pull6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS10 pull8 VSS pull7 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS11 pull9 VSS pull8 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS12 pull10 VSS pull9 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS13 pull11 VSS pull10 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS14 start VSS pull11 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 120 fF: a fast supply edge lifts start ahead of the slow stack
XMS15 VDD start VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
