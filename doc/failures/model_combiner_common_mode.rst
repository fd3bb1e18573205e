Model gain high at ff_hot
=========================

With the quad's output taken as one differential current into one transimpedance, the
model met the whole-path transient within 0.26 dB at tt and 0.40 dB at ss_cold but gave
0.75 dB too much gain at ff_hot (-1.35 against -2.10 dB, extracted core), over the
specification's 0.5 dB.

The V-to-I stage was not the cause: the IF branch current in the whole-path transient at
ff_hot is 2.353 mS per volt of source, against 2.356 mS from the AC run. Nor was settling:
the switching factor read from 40, 140, 200 and 300 ns on agrees to 0.05 %. The sideband at
RFOUT over the quad's differential output current was 162.6 ohm in the transient against
177.4 ohm from the AC run of the combiner and buffer.

Cause: the combiner is not symmetric (4.14 and 3.56 nH, the buffer on one side), so the
two sides' sideband voltages differ, and the drain capacitances of the quad carry a
common-mode sideband current, which reaches RFOUT as well. A differential meter and a
differential drive miss it.

Fix: the bench reads the sideband current at each of the quad's output meters as a phasor,
and the transimpedance from each side of the combiner to RFOUT by AC, and the model adds
the two paths.
