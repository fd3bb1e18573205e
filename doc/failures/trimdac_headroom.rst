Trim DAC without room for a cascode
===================================

The first DAC used lvt units of 1 um by 20 um in strong inversion, for matching. Their
saturation voltage of 0.4 to 0.53 V left little room for a cascode under the 1.15 V that
the branch nodes can reach, and a single long device changed its current by 0.35 to 1.3 %
of full scale over 0.6 to 1.15 V. With the reference diode at a larger VSD than the
sources, design bench ``trimdac`` (schematic, tt) gave an LSB 2 % low (0.735 uA); with lvt
cascodes biased Iref x R below the reference it gave a change of 0.6 % at tt.

Fix: regular-VT units of 3 um by 12 um (saturation voltage 0.18 V, similar MSB
matching in about twice the area), lvt output cascodes gated from the reference node
itself, so that the threshold gap sets the sources' VSD, and a replica cascode on the
reference. The same bench gave an LSB of 0.7495 uA and a change of 0.026, 0.108 and
0.012 % of full scale at tt, ss_cold and ff_hot.
