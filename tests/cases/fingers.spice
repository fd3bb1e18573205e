* finger merge case
.subckt pair inp inn outp outn tail VSS
X0 outp inp tail VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X1 tail inp outp VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X2 outn inn tail VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X3 tail inn outn VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29
+ as=0.29 ps=2.29 w=2 l=0.15
X4 tail tail tail VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=0.15
X5 outp inp tail VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.15
X6 outn inn tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2
X7 outp outn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 xin_mid inp VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.35 ps=2.7 w=1 l=0.5
Cw0 VSS tail 4.5e-15
.ends pair
