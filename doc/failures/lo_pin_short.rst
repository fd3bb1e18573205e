LO pins shorted to the quad gates
=================================

The first netlist named the quad gate nodes ``lop`` and ``lon`` beside the pins ``LOP`` and
``LON``. SPICE names are not case sensitive, so each coupling capacitor was shorted and the
quad gates sat at the bench's 0 V LO bias through 50 ohm. The branch currents stopped and the
first transient showed no sideband at all.

Fix: the gate nodes are ``lgp`` and ``lgn``. Never give an inner node the name of a pin in
another case.
