* micromixer input
.subckt mixin X a b g5 gb vcas ib EN VDD VSS

* bias mirror, 50 uA in at ib, 10 uA a unit; 4/1 units keep the branch bias within
* about 1 % of the reference, since the branch balance follows gm R of M5
XMP0 ib ib VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 dref ib VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference diode, 80 uA at the density of the M3 and M4 halves (1:3.5 each)
XMR dref dref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* DC to both branch-b gates: 200 kohm on 2.2 pF, a 0.36 MHz corner, 2 deg at 10 MHz
XRGX dref g3x VSS sky130_fd_pr__res_high_po_0p35 l=200
XRGG dref g3g VSS sky130_fd_pr__res_high_po_0p35 l=200

* branch a: common gate, body on its source (isolated p-well), 530 uA, gm/Id 11
XM5 a g5 s5 s5 sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=14 mult=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 132 ohm, gm5 R = 0.83: brings gm5 down to c gm4 y4c / (y4c + gds4), the gm of one M4
* half times the 0.91 (c) of its coupling capacitor times the 0.95 of M4's current that
* reaches the cascode (y4c, 3.7 mS) past M4's own gds (0.19 mS); gm R tracks over corners.
* 3.3 um centres the drawn balance; longer leaves M5 too little VDS with its tail 0.3 V above X
XRS5 s5 X VSS sky130_fd_pr__res_high_po_5p73 l=3.3
XRS5B s5 X VSS sky130_fd_pr__res_high_po_5p73 l=3.3

* branch b: the diode at X in two halves of 270 uA, gm/Id 15, each mirrored 1:1;
* the X half is the unit term of the branch admittance, the G half the amplified term
XM3X X g3x VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=14 mult=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3G X g3g VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=14 mult=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4X m4d g3x VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=14 mult=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4G m4d g3g VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=14 mult=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode built like M5 and degenerated like it, so a and b load the quad alike,
* M4 drains sit at X and vcas sits at the DC level of g5
XM4C b vcas s4c s4c sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=14 mult=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS4C s4c m4d VSS sky130_fd_pr__res_high_po_5p73 l=2.8
XRS4CB s4c m4d VSS sky130_fd_pr__res_high_po_5p73 l=2.8
* 2 pF at the cascode gate: b's swing through M4C's Cgd would otherwise move vcas,
* whose only other hold is the filter in bias at the far end of the line
XCV vcas VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* gate drive, 2 pF each against 0.2 pF of gates: X on one half, the op-amp's
* branch-b output on the other
XCX X g3x sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCG gb g3g sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* dummy on g5: the two op-amp outputs see about 0.2 pF each
XCD g5 VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* start-up: the branch-b gates are tied to the reference diode until 0.3 uA into
* 0.5 pF trips the inverter, 1.8 to 2.6 us after the bias starts. Through the RC alone the
* gates settle in about 6 us, because the op-amp output that drives XCG moves with them.
XMT tmr ib VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCT tmr VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XIT tmr VSS VSS VDD VDD settle sky130_fd_sc_hd__inv_1
* restart: EN low empties the timer, since without bias current it would keep its
* charge and leave the gates untied through the next start
XIR EN VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_1
XSR tmr enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt: a regular switch at 0.77 V barely conducts at ss_cold
XSX dref settle g3x VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSG dref settle g3g VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mixin
