* IF input coupling
.subckt ifin IFIN ifg vifb fast VSS

* 10 pF and 20 kohm: high-pass corner 0.8 MHz
XC IFIN ifg sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XR vifb ifg VSS sky130_fd_pr__res_high_po_0p35 l=20
* start-up short: the 200 ns corner would still be settling at the first strobe
XS vifb fast ifg VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ifin
