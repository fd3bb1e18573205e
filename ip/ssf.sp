* super source follower
.subckt ssf ifg ssfo ib VDD VSS

* bias mirror, 50 uA in at ib
XMP0 ib ib VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10x: 500 uA into the follower drain; long L keeps the follower current fixed
XMP1 nd ib VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1x into the sink diode
XMP2 nbias ib VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN0 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 40x: 1.5 mA output sink (1.0 mA at ss_cold), leaves 1 mA in the shunt device at rest;
* L 0.15 for a Vdsat of 72 mV at ss_cold, so ssfo may swing down to 0.18 V
XMN1 ssfo nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=40 mult=40 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower, body on source (isolated p-well): gain 0.9+ with no body effect
XM1 nd ifg ssfo ssfo sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
* shunt feedback device: sources the ladder current; lvt and wide, so nd sits 0.7 V
* below VDD at ss_cold and the follower keeps its VDS at the positive IF peak
XM2 ssfo nd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=24 mult=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ssf
