* LC current combiner
.subckt combiner outp outn VDD

* coil model, Q = 10 at 2.44 GHz; the one ideal element, off the drawn core
L1 outp l1m 4.14n
RL1 l1m VDD 6.32
L2 outn l2m 3.56n
RL2 l2m VDD 5.46

* series capacitor: 180 degrees between the two coils a little above 2.44 GHz at tt,
* because the MIM corners move the tank about 6 % either way; this centres the high and
* low corners on the band's two sides
XC outp outn sky130_fd_pr__cap_mim_m3_1 w=15.75 l=15.75
.ends combiner
