* StrongARM comparator
.subckt cmp sp sn strobe q VDD VSS

* clocked tail
XMT tail strobe VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: L 0.3 for a 4 mV sigma with little gate charge to kick back
XMIP xp sp tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN xn sn tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled inverters: outn falls first when sp > sn
XMLN1 outn outp xp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLN2 outp outn xn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLP1 outn outp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLP2 outp outn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge while strobe is low, internal nodes too (no memory between trials)
XMR1 outn strobe VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 outp strobe VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 xp strobe VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 xn strobe VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equal inverter loads: a latch gate on outn/outp would load them by its
* stored state and give the comparator hysteresis
XIP outn VSS VSS VDD VDD set sky130_fd_sc_hd__inv_1
XIN outp VSS VSS VDD VDD reset sky130_fd_sc_hd__inv_1
* set-reset latch keeps the decision while precharged
XNQ reset qn VSS VSS VDD VDD q sky130_fd_sc_hd__nor2_1
XNQN set q VSS VSS VDD VDD qn sky130_fd_sc_hd__nor2_1
.ends cmp
