* gain ladder
.subckt ladder ssfo X G1 G0 VDD VSS

* tap decoder
XI1 G1 VSS VSS VDD VDD g1n sky130_fd_sc_hd__inv_1
XI0 G0 VSS VSS VDD VDD g0n sky130_fd_sc_hd__inv_1
XA3 G1 G0 VSS VSS VDD VDD s3 sky130_fd_sc_hd__and2_1
XA2 G1 g0n VSS VSS VDD VDD s2 sky130_fd_sc_hd__and2_1
XA1 g1n G0 VSS VSS VDD VDD s1 sky130_fd_sc_hd__and2_1
XA0 g1n g0n VSS VSS VDD VDD s0 sky130_fd_sc_hd__and2_1

* series string, taps 3 dB apart (switch Ron taken off the first segment); the first
* segment is split at tm, which every step passes
XR3A ssfo tm VSS sky130_fd_pr__res_high_po_5p73 l=2.0
XR3B tm t3 VSS sky130_fd_pr__res_high_po_5p73 l=2.0
XR2 t3 t2 VSS sky130_fd_pr__res_high_po_5p73 l=1.63
XR1 t2 t1 VSS sky130_fd_pr__res_high_po_5p73 l=2.86
XR0 t1 t0 VSS sky130_fd_pr__res_high_po_5p73 l=4.53

* tap switches: Ron about 23 ohm at VGS 1.4 V
XS3 t3 s3 X VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS2 t2 s2 X VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS1 t1 s1 X VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS0 t0 s0 X VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 1.8 pF at tm: one roll-off for every step, -3 dB at 340 to 600 MHz over corners and
* within 8 % across the steps. Without it the highest step rolls off at 1.1 GHz and the
* lowest at 1.5 GHz, where the impedance at X is no longer small against the ladder.
XCF tm VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends ladder
