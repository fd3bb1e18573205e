* finger merge case schematic
.subckt pair inp inn outp outn tail VSS
xin inp inn outp outn tail VSS half
.ends pair

.subckt half a b p n t s
XM1 p a t s sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 n b t s sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 p a t s sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 mid a s s sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends half
