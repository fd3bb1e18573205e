* trim current DAC
.subckt trimdac t7 t6 t5 t4 t3 t2 t1 t0 half ib a b VDD VSS

* reference: Iref into 64 units; unit 3/12 sets the MSB step error to
* about 0.4 LSB at 3 sigma
XMR x ib VDD VDD sky130_fd_pr__pfet_01v8 w=192 l=12 nf=64 ad=27.84 as=28.71 pd=210.56 ps=217.14
* cascoded diode: replica at the output cascodes' mid-code density, so the
* reference sees the VSD of the bit sources
XMRC ib ib x VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.7 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* bit sources: one device a bit, 2^k fingers of the unit
XM7 d7 ib VDD VDD sky130_fd_pr__pfet_01v8 w=384 l=12 nf=128 ad=55.68 as=56.55 pd=421.12 ps=427.7
XM6 d6 ib VDD VDD sky130_fd_pr__pfet_01v8 w=192 l=12 nf=64 ad=27.84 as=28.71 pd=210.56 ps=217.14
XM5 d5 ib VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=12 nf=32 ad=13.92 as=14.79 pd=105.28 ps=111.86
XM4 d4 ib VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=12 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
XM3 d3 ib VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=12 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XM2 d2 ib VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XM1 d1 ib VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=12 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM0 d0 ib VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMH dh ib VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* complements
XI7 t7 VSS VSS VDD VDD n7 sky130_fd_sc_hd__inv_1
XI6 t6 VSS VSS VDD VDD n6 sky130_fd_sc_hd__inv_1
XI5 t5 VSS VSS VDD VDD n5 sky130_fd_sc_hd__inv_1
XI4 t4 VSS VSS VDD VDD n4 sky130_fd_sc_hd__inv_1
XI3 t3 VSS VSS VDD VDD n3 sky130_fd_sc_hd__inv_1
XI2 t2 VSS VSS VDD VDD n2 sky130_fd_sc_hd__inv_1
XI1 t1 VSS VSS VDD VDD n1 sky130_fd_sc_hd__inv_1
XI0 t0 VSS VSS VDD VDD n0 sky130_fd_sc_hd__inv_1
XIH half VSS VSS VDD VDD nh sky130_fd_sc_hd__inv_1

* steering pairs: width follows the bit current
XS7A na n7 d7 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XS7B nb t7 d7 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XS6A na n6 d6 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS6B nb t6 d6 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS5A na n5 d5 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS5B nb t5 d5 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4A na n4 d4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4B nb t4 d4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3A na n3 d3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3B nb t3 d3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2A na n2 d2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2B nb t2 d2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1A na n1 d1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1B nb t1 d1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0A na n0 d0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0B nb t0 d0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half cell: to b while searching, half a 7-bit step towards a lower code
XSHA na half dh VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHB nb nh dh VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* shared output cascodes: lvt on regular-VT sources, so one gate node (ib)
* leaves the sources 0.4 to 0.6 V of VSD and a and b may rise to VDD - 0.5 V
XCA a ib na VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.7 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XCB b ib nb VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.7 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
.ends trimdac
