Model gain off by up to 1 dB at the corners
===========================================

With the combiner and buffer taken as a small-signal transimpedance, the model met the
whole-path transient within 0.26 dB at tt and 0.40 dB at ss_cold but gave 0.75 dB too much
gain at ff_hot (-1.35 against -2.10 dB, extracted core), over the specification's 0.5 dB.

The V-to-I stage was not the cause: the IF branch current in the whole-path transient at
ff_hot is 2.353 mS per volt of source, against 2.356 mS from the AC run. Nor was settling:
the switching factor read from 40, 140, 200 and 300 ns on agrees to 0.05 %. The sideband at
RFOUT over the quad's differential output current was 162.6 ohm in the transient against
177.4 ohm from the AC run of the combiner and buffer. Keeping the combiner's two sides apart
(it is not symmetric) moved the error by only 0.03 dB. A second try drove the combiner and
buffer with the quad's currents at f_LO and 2 f_LO beside the sideband: ff_hot came within
0.25 dB, but ss_cold missed by 0.97 dB and tt moved to 0.33 dB.

Cause: the quad sends about 1.1 mA a side at 2 f_LO into the combiner, in phase on both
sides (155 mV peak at 4.86 GHz at RFOUT at ff_hot), and the buffer mixes the lower sideband
at 2.42 GHz, as strong as the upper, with it onto 2.44 GHz. That term adds to the sideband
or takes from it by its phase, which differs from corner to corner.

Fix: the bench drives the combiner and buffer alone with the quad's measured currents at
both sidebands, f_LO and 2 f_LO, and the model takes their sideband over the AC figure as a
factor. Rerun on the saved quad currents of the three corners, the model came within
0.07 dB at tt, 0.16 dB at ss_cold and 0.08 dB at ff_hot.
