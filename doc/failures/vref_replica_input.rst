IF on vref through the replica input
====================================

After the first fix (see the note on the IF signal on the X reference), the follower replica
that makes vref still took its input from vifb, through a 50 kohm, 1 pF filter. vifb carries
the IF through the 20 kohm input bias resistor, so vref kept 0.0163 V per volt at ifg at
10 MHz, and vcas, stacked on vref, 0.0182 V (AC at X, schematic, tt, highest step). The
op-amp holds X at vref, so that IF was injected at X, and the op-amp's gain from X showed
a false resonance near 10 MHz.

Fix: the replica takes its input from its own copy of the IF bias generator (a diode at
the follower's density over one unit of the vifb resistor, a third of the current), so no
IF path reaches vref, and the filter is gone. vref now carries -66 dB of ifg at 10 MHz and
-61 dB at 160 MHz (same run). vcas keeps -48 dB at 10 MHz and -40 dB at 80 MHz, which is
the branch-b cascode's own gate capacitance working into the replica diode; the op-amp's
common-mode reference is filtered from it.

The replica follower first used 3.42 um fingers against the 5 um fingers of the follower.
At the same current density that left ssfo 8.8 mV above vref at ff_hot, a ladder DC of
22 uA at the highest step. One 5 um finger at one sixteenth of the follower's current
gives 2.2, 3.2 and 2.7 mV at tt, ss_cold and ff_hot.
