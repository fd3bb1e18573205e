vref loop ringing at ss, 1.98 V, -20 C
======================================

``stab`` at the added corner ss_cold_high (ss, 1.98 V, -20 C, res and cap high;
benches/design/calreview.toml, schematic) gives the vref replica loop 21.97 deg of phase
margin against the 45 deg of row stability_vref, which holds at tt, ss_cold and ff_hot
(66.5 to 70.2 deg in CI). The return ratio there is 47.9 dB at 10 kHz, falls at -20 dB a
decade to 11.8 dB at 10 MHz with -95 deg, then dips to -1.2 dB at 16 MHz (-153 deg) and
rises again to 10.8 dB at 20 MHz before its last crossing near 47 MHz: a resonance on the
loop's path near 16 MHz, not the dominant pole. The ``cal`` run at the same corner shows it
as a 9.6 mV peak-to-peak ring on vref at about 16 MHz from 2 us on, which reaches X
(9.3 mV) and the branch currents (design bench ``calripple``: 23.2 uA peak to peak of
branch difference, against 0.098 uA at ss_cold), and spoils the search (design note:
Search off at ss, 1.98 V, -20 C).

Tries, same bench and corner: XCR 1.6 pF in place of 0.8 pF gives 24.4 deg; XCF2 0.2 pF in
place of 0.8 pF gives 22.9 deg. Neither capacitor reaches the resonance.

Cause: not found yet. The node that resonates near 16 MHz (the cascode replica on vcas
with its 3.5 pF, or the op-amp's input on vref) has no run of its own.

Fix: not made yet; listed in ``signoff/pending`` (vref_loop_high_supply).
