* bias reference
.subckt bias EN ib_ssf ib_mix ib_op ib_dac vifb vref vcas vlob ready VDD VSS

* enable
XIE EN VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_1
XPD vbp EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND vbn enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* constant-gm core, 20 uA: I = 2 (1 - 1/sqrt(K))^2 / (beta1 Rs^2), K = 4; 20/2 devices
* hold the current to a few percent over mismatch, since the branch balance follows it
XMN1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2 vbp vbn ns VSS sky130_fd_pr__nfet_01v8 w=20 l=2 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRS ns VSS VSS sky130_fd_pr__res_high_po_1p41 l=12
XMP1 vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* start-up: pulls vbp low until vbn rises; off when disabled
XSU1 su VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 8 um: at 2 um it sank no more than XSU1's 1.9 uA at 1.98 V and -20 C, so su sat at 0.72 V,
* XSU3 stayed on and its loop through the core rang at 16 MHz on vbp, vbn and vref; at 8 um
* su stays below 15 mV at every process, 1.62 to 1.98 V, -40 to 85 C
XSU2 su vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSU3 vbp su sue VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU4 sue EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply detector: det falls once the 0.55 VDD tap turns XDN on against XDP's
* 2 uA of bias current, at 1.2 to 1.3 V at ss, -20 C and 0.7 to 0.8 V at ff, 85 C
XRDT VDD dtap VSS sky130_fd_pr__res_xhigh_po_0p35 l=102
XRDB dtap VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=98
XDP det vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN det dtap VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* supply-ready: bad while the bias is off (su high) or the supply low (det high)
XRG1 su det VSS VSS VDD VDD good sky130_fd_sc_hd__nor2_1
XRG2 good VSS VSS VDD VDD bad sky130_fd_sc_hd__inv_1

* ready delay: bias current charges XCRD from 0 V once both are good, so that
* ready rises about 1 us after them and never from a powered-up node
XRCP rdc vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRCN rdc bad VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCRD rdc VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* snap action: once rdn falls, XRFB takes rdc to VDD, so ready crosses the logic's threshold
* in one clean edge; XRCN still overrides it when bad rises
XRFB rdc rdn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRB1 rdc VSS VSS VDD VDD rdn sky130_fd_sc_hd__inv_1
XRB2 rdn VSS VSS VDD VDD ready sky130_fd_sc_hd__inv_2

* block currents, sunk from each block's PMOS diode
XO1 ib_ssf vbn VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6
XO2 ib_mix vbn VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6
XO3 ib_op vbn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XO4 ib_dac vbn VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* IF bias: a follower-density diode over a resistor, vifb at its gate; 120 uA so the
* decoupled vifb comes up well inside the start-up time. The resistor sets X (0.25 V at
* ss_cold, 0.36 V at ss 1.62 V 85 C): X rises with the bias current at hot, and with the
* quad above it the branch devices must fit under 1.62 V there.
XP3 vifb vbp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 m=6 mult=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRF1 vifb vifb vfs vfs sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 m=6 mult=6 ad=0.93 as=0.93 pd=6.98 ps=6.98
XRVA vfs VSS VSS sky130_fd_pr__res_high_po_1p41 l=31
XRVB vfs VSS VSS sky130_fd_pr__res_high_po_1p41 l=31
XRVC vfs VSS VSS sky130_fd_pr__res_high_po_1p41 l=31
XCF0 vifb VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* reference input: its own copy of the IF bias generator, so the IF that reaches vifb
* through the input bias resistor never reaches vref
XP6 vrin vbp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRF2 vrin vrin vrs vrs sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 m=2 mult=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
XRV2 vrs VSS VSS sky130_fd_pr__res_high_po_1p41 l=31

* follower replica at one sixteenth of ssf, one finger of M1: vref tracks ssfo at every
* corner; the shunt replica sits at the density of M2, so its drain sits where M1's does
XPR rnd vbp VDD VDD sky130_fd_pr__pfet_01v8 w=14.3 l=2 m=2 mult=2 ad=4.15 as=4.15 pd=29.18 ps=29.18
XR1 rnd vrin vref vref sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2 vref rnd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 m=2 mult=2 ad=1.22 as=1.22 pd=8.98 ps=8.98
XSR vref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 m=8 mult=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 0.8 pF on the follower's drain: the dominant pole of the replica loop, 29 to 65 deg of
* phase margin at tt
XCR rnd VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* cascode replica on vref at the density of M4C, its degeneration scaled up 15x:
* M4's drain sits at X like M3's, and vcas at the DC level of the M5 gate
XP4 vcas vbp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRC1 vcas vcas rcs rcs sky130_fd_pr__nfet_01v8 w=3.74 l=0.3 ad=1.08 as=1.08 pd=8.26 ps=8.26
XRCS rcs vref VSS sky130_fd_pr__res_high_po_0p69 l=2.7

* quad replica stacked on a copy of vref: the branch nodes follow X; its source runs from a wide
* diode in weak inversion so that vlob can come within 0.15 V of VDD at ss, 85 C
XNL vbpl vbn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPL vbpl vbpl VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 m=8 mult=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP5 vlob vbpl VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 m=8 mult=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRQ1 vlob vlob nq VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.96 as=0.96 pd=7.18 ps=7.18
XRVQ nq vrq VSS sky130_fd_pr__res_high_po_1p41 l=30
* the stack returns into its own follower from vrin, not into vref: the search's hold
* loads vlob, and 40 uA less into vref moved X by 3.6 mV between the search and operation
XRQF VDD vrin vrq vrq sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSQ vrq vbn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* reference filters
XCF2 vref VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCF3 vcas VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF4 vlob VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends bias
