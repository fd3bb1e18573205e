LO phasor read beside the sideband
==================================

The model bench's first run at tt gave a direct LO coupling of -32.6 dBm at RFOUT and a
leakage yield of 0 %, against -60 to -67 dBm that the top bench finds after calibration.

Cause: the direct term was read over 40 LO periods (16.5 ns) of the transient that also
carried the IF: the sideband at 2.44 GHz, 36 dB stronger, is 40.16 of its periods in that
window, so its leakage into the LO bin was taken for coupling.

Fix: the IF run gives only the switching factor. Two runs with no IF and a branch offset of
either sign give the LO: their difference over the offset difference is the mapping, and
the LO at zero offset, found from it, is the direct coupling.
