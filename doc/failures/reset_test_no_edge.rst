Reset test with no reset edge
=============================

The first reset test held EN (or READY) low from the declaration of the signal, before time
zero, and looked at the outputs 1 ns later, before any clock: all 9 outputs of both
sequencers were X (18 unknown). Icarus runs an ``always_ff @(... or negedge arm)`` block
only on an edge, and a signal that is low from before time zero gives none; in silicon the
reset acts on the level.

Fix, in the test: the pins are X until 0.5 ns, as before a source drives them, so their
fall is the reset edge, and the outputs are known at 1 ns. Two more sequencers keep their
pins low from before time zero and are checked after their first clock, at which the
reset branch runs on the level; both have every output known. The logic is unchanged.
