Minimum-length resistor under the width rule
============================================

The op-amp's zero resistors ``XRZP`` and ``XRZN`` are res_high_po_0p35 with l = 0.5 um,
the kit generator's minimum. At that length the generator draws 0.34 um of resistor
body between the contact heads, and Magic's full rules flag it as xhrpoly narrower than
0.35 um (P+ poly.1a): two errors in ``opamp`` and in ``vtoi``. KLayout's deck finds
nothing. At l = 0.505 um and above the body is 0.35 um and Magic is clean, but the
extraction then reads l = 0.51 um, which LVS refuses against the schematic's 0.5 um
(sizes within 1 %).

Fix: both resistors are l = 0.51 um in the op-amp's schematic and in the drawing
(about 9 ohm more, 0.6 % by the generator's estimate, which moves the Miller zero by as
much). Magic's DRC of ``opamp`` and ``vtoi`` is then clean, and the core's sign-off
configuration passes whole (``signoff run signoff/dobgain_core.toml``: SIGNOFF PASS).
