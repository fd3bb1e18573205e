Quad replica stacked on vref
============================

To keep M5's VDS independent of X, the quad replica that makes vlob was first stacked on
vref, returning its 40 uA into the follower replica. During the search, hold pulls the
quad gates low through the 20 kohm bias resistors of the LO input, which starves vlob, so
40 uA less flowed into vref and vref fell by about 3.6 mV. X followed it in the search and
not in operation, a change of ladder DC current that the trim cannot see. ``top``
(schematic, tt) found code 104 and then had 14.7 uA between the branches after DONE, and
-36.7 dBm of LO at RFOUT.

Fix: the stack returns into its own follower from vrin, a copy of vref that nothing else
uses. The branch difference then moves 0.4 uA between hold and operation (DC, schematic,
tt), and ``top`` gave -52.5, -49.6 and -56.8 dBm at tt, ss_cold and ff_hot.
