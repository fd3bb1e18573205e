* switching quad
.subckt quad a b lgp lgn outp outn VSS

* 300 uA a device at rest; short L for fast switching at 2.43 GHz
XM6 outp lgp a VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 outn lgn a VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 outn lgp b VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9 outp lgn b VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-source nodes held at 2 f_LO: their ripple, through any difference between the
* two branch output admittances, is mixed down to the LO frequency
XCA a VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCB b VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends quad
