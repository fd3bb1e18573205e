* calibration current sense
.subckt sense a b hold swap eq sp sn VDD VSS

* mirror for the 550 uA branch share; lvt keeps sn near VDD - 0.7 V,
* L 1.5 for gain at sp and a 2.4 uA sigma offset (removed by the swap)
XMD sn sn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=600 l=1.5 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98
XMO sp sn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=600 l=1.5 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98

* switch drives: direct when hold and not swap, crossed when hold and swap
XIS swap VSS VSS VDD VDD swapn sky130_fd_sc_hd__inv_1
XND hold swapn VSS VSS VDD VDD directn sky130_fd_sc_hd__nand2_1
XNX hold swap VSS VSS VDD VDD crossn sky130_fd_sc_hd__nand2_1
XID directn VSS VSS VDD VDD direct sky130_fd_sc_hd__inv_1
XIX crossn VSS VSS VDD VDD cross sky130_fd_sc_hd__inv_1
XIE eq VSS VSS VDD VDD eqn sky130_fd_sc_hd__inv_1

* transmission gates: the pfet carries the current at tt and ff, the nfet
* at ss_cold where sn falls to 0.8 V; regular-VT pfet at L 0.2 because an lvt
* or L 0.15 switch leaks 0.3 to 2 uA into a and b at ff_hot when released
XPAD a directn sn VDD sky130_fd_pr__pfet_01v8 w=100 l=0.2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XNAD a direct sn VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XPBO b directn sp VDD sky130_fd_pr__pfet_01v8 w=100 l=0.2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XNBO b direct sp VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XPBD b crossn sn VDD sky130_fd_pr__pfet_01v8 w=100 l=0.2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XNBD b cross sn VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XPAO a crossn sp VDD sky130_fd_pr__pfet_01v8 w=100 l=0.2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XNAO a cross sp VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* equaliser: carries only the difference current
XPEQ sp eqn sn VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNEQ sp eq sn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sense
