* LO coupling and bias
.subckt lobias LOP LON lgp lgn hold vlob VDD VSS

* AC coupling, 1 pF against about 60 fF of quad gate
XCP LOP lgp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCN LON lgn sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate bias, 20 kohm: corner 8 MHz, 70 uA from vlob while held
XRP vlob lgp VSS sky130_fd_pr__res_high_po_0p35 l=21.5
XRN vlob lgn VSS sky130_fd_pr__res_high_po_0p35 l=21.5

* hold: both gates low, quad off during the search
XSP lgp hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN lgn hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lobias
