Replica loop of vref with 29 degrees of margin
==============================================

vref comes from a replica of the super source follower in bias (follower XR1, shunt device
XR2). Its loop had never been measured: ``stab`` broke only the amplifiers of the signal path,
and at device names, which the drawn V-to-I stage will not keep. With every loop now broken on
a net that the drawn cell keeps (a port, or the labelled nets ssfo, X, g5 and gb), the replica
loop, broken at vref on the follower's source, gave 29.2 deg of phase margin at tt with its
crossing at 355 MHz (schematic). Its two poles, at the follower's drain (rnd) and at vref, sat
close together.

Fix: 0.8 pF from rnd to VDD (XCR, MIM 20 x 20 um) makes the drain the dominant pole. The
crossing falls to 47 MHz, well above the 3 MHz reference filters.

``stab`` (schematic, every step, the least value over the steps; cascode and diode are
the lesser of their own loop and the joint one) after the fix:

==================  ======  =======  ======
loop                tt      ss_cold  ff_hot
==================  ======  =======  ======
ssf                 78.2    76.7     81.9
cascode             96.3    94.9     98.0
diode               93.3    95.3     94.6
joint (at X)        97.1    95.9     98.0
joint, gates tied   94.8    96.6     95.0
op-amp CM           65.3    75.3     57.3
vref replica        68.0    66.5     70.1
vlob follower       103.9   104.1    103.5
outbuf              90.4    86.9     100.5
==================  ======  =======  ======

At the five crossing corners (``benches/design/crossings.toml``) the least margin is 63.4 deg
(op-amp CM, ff, 1.98 V, 85 C, res and cap high).

The vlob follower has no loop through any break outside the device: its source conducts like
1/gm, so the double injection reads zero there. Its own feedback, which would ring with a
reactive load, is the return ratio of its gm with that load, read from the voltage injection
alone (crossing at 1.06 GHz). The impedance at vlob falls from 11 kohm at 10 kHz without a
peak (tt), so the stack is overdamped.
