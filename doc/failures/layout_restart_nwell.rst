Restart inverter's n-well beside the mirror's
=============================================

The restart inverter ``XIR`` stands in the row of kit cells between the mixer's first
two rows, next to the timer's inverter. Its n-well ended 0.9 um from the n-well of the
bias mirror, where Magic asks 1.27 um (nwell.2a); the first fill that joined them left a
sliver under 0.84 um wide (nwell.1).

Fix: one n-well rectangle from the inverter's well into the mirror's ring, overlapping
both by more than the minimum width. Magic and KLayout report no violation.
