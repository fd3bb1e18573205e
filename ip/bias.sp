* bias reference
.subckt bias EN ib_ssf ib_mix ib_op ib_dac vifb vref vcas vlob VDD VSS

* enable
XIE EN VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_1
XPD vbp EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND vbn enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* constant-gm core, 20 uA: I = 2 (1 - 1/sqrt(K))^2 / (beta1 Rs^2), K = 4
XMN1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 vbp vbn ns VSS sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRS ns VSS VSS sky130_fd_pr__res_high_po_1p41 l=12
XMP1 vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up: pulls vbp low until vbn rises; off when disabled
XSU1 su VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSU2 su vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSU3 vbp su sue VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU4 sue EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* block currents, sunk from each block's PMOS diode
XO1 ib_ssf vbn VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XO2 ib_mix vbn VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XO3 ib_op vbn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XO4 ib_dac vbn VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* IF bias: a follower-density diode over a resistor, vifb at its gate; 120 uA so the
* decoupled vifb comes up well inside the start-up time
XP3 vifb vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRF1 vifb vifb vfs vfs sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 m=6 mult=6 ad=0.93 as=0.93 pd=6.98 ps=6.98
XRV vfs VSS VSS sky130_fd_pr__res_high_po_1p41 l=11.8

* vifb carries the IF through the 20 kohm input bias resistor: the decoupling holds it to
* a few percent at 10 MHz, and the RC ahead of the replica keeps the rest out of vref
XCF0 vifb VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XRR vifb vrin VSS sky130_fd_pr__res_high_po_0p35 l=54
XCR vrin VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* follower replica at one twelfth of ssf: vref tracks ssfo at every corner
XPR rnd vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR1 rnd vrin vref vref sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 m=2 mult=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
XR2 vref rnd VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 m=2 mult=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
XSR vref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode replica on vref: M4's drain sits at X like M3's
XP4 vcas vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRC1 vcas vcas vref VSS sky130_fd_pr__nfet_01v8 w=2.67 l=0.15 ad=0.77 as=0.77 pd=5.92 ps=5.92

* quad replica: branch nodes near 0.7 V
XP5 vlob vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRQ1 vlob vlob nq VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.96 as=0.96 pd=7.18 ps=7.18
XRVQ nq VSS VSS sky130_fd_pr__res_high_po_1p41 l=68

* reference filters
XCF1 vifb VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCF2 vref VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCF3 vcas VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCF4 vlob VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends bias
