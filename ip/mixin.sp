* micromixer input
.subckt mixin X a b g5 vref vcas ib VDD VSS

* bias mirror, 50 uA in at ib, 10 uA a unit
XMP0 ib ib VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 dref ib VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 tail ib VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference diode: 20 uA, one thirtieth of M3 and M4
XMR dref dref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* DC path to the branch gates; the amplifier has no DC authority here
XRG dref g3 VSS sky130_fd_pr__res_high_po_0p35 l=54

* branch a: common gate, its gate driven by the op-amp
XM5 a g5 X VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* branch b: regulated device at X mirrored 1:1, long L for matching
XM3 X g3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 m4d g3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode holds M4 drain near X; same device as M5 so a and b load the quad alike
XM4C b vcas m4d VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* regulating amplifier: PMOS pair, X on the diode side (non-inverting)
XMA1 da X tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 ra vref tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3 da da VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA4 ra da VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* AC coupling: corner 1.6 MHz with the 50 kohm gate resistor
XCG ra g3 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends mixin
