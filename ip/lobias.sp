* LO coupling and bias
.subckt lobias LOP LON lgp lgn hold vlob VDD VSS

* AC coupling, 1 pF against about 0.17 pF of quad gate and switch (estimated from
* the 80 um of gate a net at 0.15 um, with overlap)
XCP LOP lcp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCN LON lcn sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate bias, 20 kohm: corner 8 MHz
XRP vlob lcp VSS sky130_fd_pr__res_high_po_0p35 l=21.5
XRN vlob lcn VSS sky130_fd_pr__res_high_po_0p35 l=21.5

* hold: the quad gates are cut from the coupling capacitors and pulled low,
* so the capacitors stay at vlob and the quad is biased again within a
* few 20 ns time constants of its release; a pfet alone, because the LO
* keeps its channel at vlob +- 0.38 V, far above an nfet's reach, in a well
* of its own on the capacitor side: tied to VDD, its junctions open on the
* LO peaks above VDD and move the gate bias
XSP lcp hold lgp lcp sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=4.64 pd=26.32 ps=35.16
XSN lcn hold lgn lcn sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=4.64 pd=26.32 ps=35.16
XLP lgp hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN lgn hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lobias
