IF signal on the X reference
============================

The IF input is biased from vifb through a 20 kohm resistor, and vifb came from a diode on
a 9 kohm resistor with 0.8 pF of decoupling: about 9 kohm at 10 MHz. A third of the IF at
ifg therefore reached vifb, and the replica follower that makes vref from vifb passed it
on. The op-amp then moved X with vref, so X carried 0.28 V for each volt at ifg where it
should be a virtual ground. The ``trim`` bench showed 1.63 mS from the IF source to the
branch-current difference (schematic, tt), against 0.914 / 400 ohm = 2.29 mS expected.
The first vref, taken from the diode's own source, had the same fault at 0.23 V/V.

Fix: 10 pF more on vifb, and a 50 kohm, 1 pF filter between vifb and the replica follower.
X then moves 12 mV for each volt at ifg, and the same bench gives 2.29 mS, 2.9 dB more
conversion gain.

The added capacitance slowed start-up: the ``startup`` bench gave 2.30 us at ss_cold, over
the specification's 2 us, with vifb charged by 40 uA. The diode that sets vifb now carries
120 uA over a resistor of a third the value, and the same bench gives 1.46 us.
