* switching quad
.subckt quad a b lgp lgn outp outn VSS

* 250 to 300 uA a device at rest; short L for fast switching at 2.43 GHz;
* eight 5 um fingers a device, interleaved about a common centroid: at the LO
* crossing both pairs share the branch current at vlob, and a narrower quad
* pulls a and b down until M5 leaves saturation at ss 1.62 V 85 C
XM6 outp lgp a VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7 outn lgn a VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM8 outn lgp b VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM9 outp lgn b VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 1.5 pF across the common-source nodes: holds their 2 f_LO difference, which the quad
* would mix down to f_LO, and draws no common-mode current from a pair's own mismatch;
* no larger, since with the switches' source resistance it sets a differential IF pole
XCAB a b sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
.ends quad
