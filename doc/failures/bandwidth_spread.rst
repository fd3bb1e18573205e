Bandwidth spread across the steps
=================================

Once the combiner tank no longer set ``ifbw.bw_mhz`` (it crossed -3 dB at 2.45 GHz, beside
the tank), the V-to-I stage's own roll-off showed: above about 500 MHz the impedance at X
is no longer small against the ladder, so the highest step (400 ohm) rolled off at
1.06 GHz and the lowest (1130 ohm) at 1.5 GHz (schematic, tt), a spread of 42 %, and 59 %
at ss_cold, against the specification's stretch of 25 %. Shorting the combiner moved none
of these figures.

Fix: the ladder's first segment, which every step passes, is split and 1.8 pF put at its
middle. That pole sets the roll-off for all steps: 465 to 480 MHz at tt, 343 to 371 MHz at
ss_cold and 587 to 599 MHz at ff_hot, a spread of 2.0 to 7.9 %, with no effect at 10 MHz.
Capacitors at the lower taps instead slowed the highest step as much as the others.
