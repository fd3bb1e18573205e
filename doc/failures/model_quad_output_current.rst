Quad switching factor above 2/pi
================================

The model's first split of the chain put the combiner and buffer's transimpedance on an AC
run of the whole path with the quad static (one pair on) and a differential current put in
at the combiner, and read the quad's switching factor from the meters at its drains in a
transient with the LO running. At tt the factor came out 0.80, above the 2/pi (0.64) that a
square switching wave can reach, and the static transimpedance (234 ohm) times 2/pi gave a
gain 4 dB under the transistors.

Cause: the meter at a drain carries the current of the drain's own capacitance as well as
the channel's, and the tank's sideband voltage drives a large current through it; the
static run counted that capacitance, and with the on pair the whole branch node behind it,
as load. The two parts split the chain at different places.

Fix: the transimpedance is read from the combiner and buffer alone, driven from the drain
side of the meters, where the transient's switching factor ends. The model then meets the
whole-path transient within 0.26 dB at tt (model bench, extracted core). The factor stays
above 2/pi: it is the sideband current that the quad delivers into the combiner, not an
ideal switch's.
