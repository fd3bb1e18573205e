* active-cascode op-amp
.subckt opamp inp inn out ib VDD VSS

* bias mirror, 20 uA in at ib
XMP0 ib ib VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 tail ib VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 out ib VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first stage: PMOS pair for the 0.45 V input common mode
XM1 d1 inn tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 o1 inp tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 o1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage: 300 uA for the M5 gate load
XM6 out o1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation with nulling resistor
XRZ o1 cz VSS sky130_fd_pr__res_high_po_0p35 l=2
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends opamp
