* gain ladder
.subckt ladder ssfo X G1 G0 VDD VSS

* tap decoder
XI1 G1 VSS VSS VDD VDD g1n sky130_fd_sc_hd__inv_1
XI0 G0 VSS VSS VDD VDD g0n sky130_fd_sc_hd__inv_1
XA3 G1 G0 VSS VSS VDD VDD s3 sky130_fd_sc_hd__and2_1
XA2 G1 g0n VSS VSS VDD VDD s2 sky130_fd_sc_hd__and2_1
XA1 g1n G0 VSS VSS VDD VDD s1 sky130_fd_sc_hd__and2_1
XA0 g1n g0n VSS VSS VDD VDD s0 sky130_fd_sc_hd__and2_1

* series string, taps 3 dB apart (switch Ron taken off the first segment)
XR3 ssfo t3 VSS sky130_fd_pr__res_high_po_5p73 l=5.26
XR2 t3 t2 VSS sky130_fd_pr__res_high_po_5p73 l=1.63
XR1 t2 t1 VSS sky130_fd_pr__res_high_po_5p73 l=2.86
XR0 t1 t0 VSS sky130_fd_pr__res_high_po_5p73 l=4.53

* tap switches: Ron about 23 ohm at VGS 1.4 V
XS3 t3 s3 X VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS2 t2 s2 X VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS1 t1 s1 X VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS0 t0 s0 X VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ladder
