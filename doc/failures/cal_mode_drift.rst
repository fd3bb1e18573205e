Residual from the change of mode after the search
=================================================

The search compares the branch currents with the quad off and the sense mirror holding the
branch nodes a and b at about 1.02 V. In operation the quad holds them at about 0.67 V. In the
first ``cal`` runs (schematic, tt, no mismatch) the branch difference was 22.9 uA before the
search and 4.75 uA after it, 2.6 mV at the IF input, although the direct and swapped searches
agreed within one LSB. Probing the branch devices showed that the branch-a current rises by
4.0 uA and the branch-b current by 1.1 uA when the nodes fall from 1.02 V to 0.67 V.

A second part was transient. Releasing hold pulls both nodes through 0.4 V and back, the
coupling capacitor of the regulating amplifier carries the step onto the M3/M4 gate, and the
branch currents took about 1 us to return within 0.2 uA. The first ``cal`` bench read the
residual 350 ns after DONE and got 4.4 mV.

Fix so far: ``cal`` reads the residual 1.15 us after DONE, and ``top`` starts the LO 1.15 us
after DONE. Open: the sense path should hold a and b at the operating voltage, for example
through NMOS devices biased from vlob like the quad, so that the search sees the currents of
operation. Until then the residual row stands in the pending list with its figure.
