IF in the op-amp's common-mode reference
========================================

The output common mode of the op-amp was first held at vcas directly. vcas carries the IF
that the branch-b cascode's gate capacitance picks up, about 1 % of ifg at 80 MHz, and the
common-mode loop copied it onto both outputs in phase, so the output to M5 grew and the
one to branch b shrank. AC at X (schematic, tt, highest step) gave A of 2.72 and 2.34 for
the two outputs at 80 MHz and |i(a)/i(b)| moving by 1.1 dB between 10 and 80 MHz.

Fix: a 50 kohm, 1 pF filter between vcm and the common-mode amplifier inside the op-amp.
The two outputs then agree within 3 % to 80 MHz, and the ratio stays within 0.1 dB of its
10 MHz value up to 160 MHz. A larger vcas capacitor did the same only at 3.3 pF.
