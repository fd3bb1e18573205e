* active-cascode op-amp
.subckt opamp inp inn outp outn vcm ib VDD VSS

* bias mirror, 20 uA in at ib, 10 uA a unit
XMP0 ib ib VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT tail ib VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 nbc ib VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND nbc nbc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first stage, fully differential: one output per branch, so both branches get the
* same gain; PMOS pair for inputs near 0.4 V, 60 uA a side, 3 mV offset sigma
XM1 o1p inp tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 o1n inn tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loads, their gates at the common mode of the two outputs through 80 kohm
XM3 o1p cmg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 o1n cmg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC1 o1p cmg VSS sky130_fd_pr__res_high_po_0p35 l=80
XRC2 o1n cmg VSS sky130_fd_pr__res_high_po_0p35 l=80

* second stages, 360 uA and 4 mS each: the output pole stays above 1 GHz with 0.2 pF
XM6P outp o1p VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6N outn o1n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt sources: cmp sits 0.6 V below VDD, which leaves the common-mode pair its VDS at ss_cold
XMP2P outp cmp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=10 mult=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2N outn cmp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=10 mult=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Miller 0.31 pF with 1.5 kohm: gain 46, pole 4.5 MHz, unity near 230 MHz in the stage
XRZP o1p czp VSS sky130_fd_pr__res_high_po_0p35 l=0.5
XCCP czp outp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XRZN o1n czn VSS sky130_fd_pr__res_high_po_0p35 l=0.5
XCCN czn outn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* output common mode: held at vcm, near the DC level of the M5 gate, and fast enough
* to keep the two outputs equal and opposite through the IF band
* reference filtered to 3 MHz, so the IF that the cascode gate picks up stays out
XRF vcm vcmf VSS sky130_fd_pr__res_high_po_0p35 l=50
XCF vcmf VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRS1 outp cms VSS sky130_fd_pr__res_high_po_0p35 l=40
XRS2 outn cms VSS sky130_fd_pr__res_high_po_0p35 l=40
* pair 40 uA a side; the output sources mirror MPD 10:1
XMC1 VDD cms ct VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 cmp vcmf ct VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCT ct nbc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD cmp cmp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends opamp
