.subckt lakelight_swap VDD VSS INA INB SUMA SUMB SWAP

* swap input
XM1 swap_b SWAP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 swap_b SWAP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 swap_buf swap_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 swap_buf swap_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* break before make
* A pair's request waits until the other pair's clamps have been closed for the rc delay, and drops at once
* if they open. Within a pair the gates rise only after the clamps are released, and the clamps close
* only after the gates are down.
* The logic is at minimum drive (three series pfets at 1.26 um), because the rc delay sets the break.
* The switch gates still fall in 70 ps and rise in 0.22 ns at ss.

* straight request
XM5 straight_request_p1 swap_buf VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM6 straight_request_p2 crossed_rc straight_request_p1 VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM7 straight_request crossed_clamp_b straight_request_p2 VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM8 straight_request swap_buf VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 straight_request crossed_rc VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 straight_request crossed_clamp_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 straight_request_b straight_request VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM12 straight_request_b straight_request VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* straight clamps and gates
XM13 straight_clamp_p straight_request VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM14 straight_clamp straight_gate straight_clamp_p VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM15 straight_clamp straight_request VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM16 straight_clamp straight_gate VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM17 straight_gate_p straight_request_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM18 straight_gate straight_clamp straight_gate_p VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM19 straight_gate straight_request_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM20 straight_gate straight_clamp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* straight clamps held, delayed for the crossed request
XM21 straight_clamp_b straight_clamp VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM22 straight_clamp_b straight_clamp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 30 um on 16 um2: a break of 1.7 ns at ff, 2.7 ns at ss and 1.57 ns at ff with 1.62 V
XR1 straight_clamp_b straight_rc VSS sky130_fd_pr__res_high_po_0p35 l=30
XM23 VDD straight_rc VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* crossed request
XM24 crossed_request_p1 swap_b VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM25 crossed_request_p2 straight_rc crossed_request_p1 VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM26 crossed_request straight_clamp_b crossed_request_p2 VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM27 crossed_request swap_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM28 crossed_request straight_rc VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM29 crossed_request straight_clamp_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM30 crossed_request_b crossed_request VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM31 crossed_request_b crossed_request VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* crossed clamps and gates
XM32 crossed_clamp_p crossed_request VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM33 crossed_clamp crossed_gate crossed_clamp_p VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM34 crossed_clamp crossed_request VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM35 crossed_clamp crossed_gate VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM36 crossed_gate_p crossed_request_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM37 crossed_gate crossed_clamp crossed_gate_p VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM38 crossed_gate crossed_request_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM39 crossed_gate crossed_clamp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* crossed clamps held, delayed for the straight request
XM40 crossed_clamp_b crossed_clamp VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM41 crossed_clamp_b crossed_clamp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 crossed_clamp_b crossed_rc VSS sky130_fd_pr__res_high_po_0p35 l=30
XM42 VDD crossed_rc VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* t-switches: photodiode side, summing-node side, middle clamp
* w = 0.42: 4.2 to 5.1 kOhm a path, whose 50 mV at 10 uA loses 5 ppm through the photodiode's shunt,
* with the least channel charge and junction on the summing node
* w = 1.1: the charge that the clamp releases into the middle node as it opens about cancels what the switches
* leave there as they open, and the clamp holds the middle node within 21 mV of VSS with an overloaded
* photodiode at -0.72 V

* ina to suma, straight
XM43 middle_aa straight_gate INA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM44 SUMA straight_gate middle_aa VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM45 middle_aa straight_clamp VSS VSS sky130_fd_pr__nfet_01v8 W=1.1 L=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78

* inb to sumb, straight
XM46 middle_bb straight_gate INB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM47 SUMB straight_gate middle_bb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM48 middle_bb straight_clamp VSS VSS sky130_fd_pr__nfet_01v8 W=1.1 L=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78

* ina to sumb, crossed
XM49 middle_ab crossed_gate INA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM50 SUMB crossed_gate middle_ab VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM51 middle_ab crossed_clamp VSS VSS sky130_fd_pr__nfet_01v8 W=1.1 L=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78

* inb to suma, crossed
XM52 middle_ba crossed_gate INB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM53 SUMA crossed_gate middle_ba VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM54 middle_ba crossed_clamp VSS VSS sky130_fd_pr__nfet_01v8 W=1.1 L=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78

.ends
