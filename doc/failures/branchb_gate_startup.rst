Slow start of the branch-b gates
================================

The M3/M4 gates take their DC from the reference diode through 200 kohm against 2.2 pF, a
0.36 MHz corner that costs 2 deg at 10 MHz. At power-up X and the op-amp output kick the
gates through their 2 pF, and while the gates relax the branch current moves, so the M5 gate
and with it the op-amp's other output move too, which slows the relaxation further.
``startup`` (schematic, ss_cold) gave 6.0 us against the specification's 2 us. A timer
that tied the gates to the reference diode through regular 0.42 um switches gave 7.7 us:
at 0.77 V and -20 C the switches barely conducted, and the op-amp railed while the gates
sat 50 mV high.

Fix: lvt switches of 2 um, held on by a timer that 0.3 uA from the bias mirror charges into
0.5 pF, releasing 1.8 to 2.6 us after the bias starts. The same bench gave 1.53, 0.89 and
0.40 us at ss_cold, tt and ff_hot, and the branch current moves less than 1 % when the
switches open.
