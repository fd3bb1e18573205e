Guard rings with no metal
=========================

The first drawn rings came out as tap and li only. The ring procedure passed the side
via options to the kit's ``sky130::guard_ring`` as ``vial`` .. ``viab``, where the kit
reads ``viagl`` .. ``viagb``, so no mcon and no metal1 were drawn and the supply straps
landed on nothing. Every device body was left on a floating well or substrate node.
LVS still matched the quad and the ladder, whose bodies sit on the substrate, and Magic
and KLayout found no DRC error. The follower's LVS failed, with its n-well, its
isolated p-well and the substrate under its NMOS mirror each on a net of their own
(``signoff extract``, ``ssf``).

Fix: the kit's key names, and metal1 on every side of the follower's rings with the
side vias at 80 % so that they stop short of the corners. A flat Magic extraction of
the quad then shows every body on ``VSS``, and all three blocks match.
