Comparator decisions held by the last decision
==============================================

The first comparator drove the set-reset latch, two kit NAND gates, straight from the
StrongARM outputs. A NAND input's capacitance depends on the level of its other input, so
the stored decision loaded the two regeneration nodes unequally. Design bench ``cmp``
(schematic, tt) then repeated the first decision for every later trial: 12 of 24 trials of
+-1 mV and +-0.2 mV came out wrong, an input-referred hysteresis of more than 1 mV.

Fix: two equal kit inverters on the StrongARM outputs, then a NOR set-reset latch. Both
regeneration nodes see one inverter input in every state. The same bench gave no wrong
decision at tt, ss_cold and ff_hot, and a trip point within 0.2 mV of zero.
