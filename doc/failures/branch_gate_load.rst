One gate node for both terms of branch b
========================================

The first version of the fix summed X (2 pF) and the op-amp's branch-b output (2 pF) on a
single M3/M4 gate. The op-amp output then saw its coupling capacitor with X on the far side,
a load with a real part that grows with frequency, where the M5 gate is a plain
capacitance. The two outputs drifted apart above the reach of the common-mode loop, and
AC of the branch currents (schematic, highest step) gave -0.62, -0.70 and -0.60 dB and
7.2, 11.0 and 5.9 deg at 160 MHz at tt, ss_cold and ff_hot.

Fix: the diode is split into two halves with their own gates, X on one and the op-amp
on the other. Each coupling capacitor now works into 0.2 pF of gate alone, and the same
runs gave 1.3, 1.2 and 2.1 deg at 160 MHz. The magnitude still moved with frequency
until the common-mode reference was filtered (see the note on IF in the op-amp's
common-mode reference).
