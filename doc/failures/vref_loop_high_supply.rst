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

Tries, same bench and corner (schematic): XCR 1.6 pF in place of 0.8 pF gives 24.4 deg;
XCF2 0.2 pF in place of 0.8 pF gives 22.9 deg. Neither capacitor reaches the resonance.

Cause: not the replica loop, and not vcas or the op-amp's input. The start-up of the
constant-gm core stays on at 1.98 V and -20 C. XSU1 (0.42/8 um, its gate at VSS) sources
1.92 uA at 1.98 V, where XSU2 (2/0.5 um under vbn, 0.71 V) sinks no more than that in
saturation, so su sits at 0.72 V in place of about 30 mV and XSU3 pulls 1.06 uA from vbp
(operating point of the ``stab`` deck at ss_cold_high). That closes a second loop through
the core: vbn, XSU2 with 42 dB of gain into the high-impedance su (gm 40 uS against 0.3 uS
of gds), XSU3 onto vbp, XMP1 back to vbn; it rings at 16 MHz. vbp and vbn carry it to every
mirror of the bias block: XPR into rnd, XP6 into vrin, XSR on vref, XP4 on vcas, and the
block currents into the V-to-I stage. In the ``stab`` deck's voltage injection at 16.07 MHz,
su moves 6.9 times the injected source voltage, vbp 0.38 times, vbn 0.10 times, and vrin
(the follower's gate) 1.21 times, in phase with the follower's source, so the follower's
drive cancels there: that is the notch at 16 MHz, and the core's pole pair the peak after it.
The operating-point sweep (scratch decks, all processes tt, ss, ff, sf, fs at 1.62 and
1.98 V, -40, -20 and 85 C) finds su at 0.64 to 0.84 V with XSU3 on at 1.98 V and -20 or
-40 C at tt, ss, ff and fs, and at -40 C at sf, and at 0.26 V or less (XSU3 below 30 pA)
everywhere else, so the main corners (1.62 V cold, 1.98 V hot) never saw it. The start-up
current also lifted vref by 33 mV at ss_cold_high (0.3096 V against 0.2769 V without it).

Checks in a scratch deck (the ``stab`` deck of vref at ss_cold_high, extracted core, step 3
only, outside the repository): XSU3's gate tied to VSS gives 65.3 deg with one crossing near
42 MHz; XSU2 at 8 um gives the same 65.3 deg and su at 10.6 mV.

Fix: XSU2 at 8 um in place of 2 um (ip/bias.sp): it holds su below 15 mV at every process,
1.62 to 1.98 V, -40 to 85 C in the same sweep (XSU3 below 10 pA), and still lets su rise
while vbn is low, so the start-up works as before (``startup`` at ss_cold 1.47 us against
1.41 us with 2 um, row 2 us). The bias block is not drawn, so no layout changes.

Attempts, each on the extracted core (main configuration after ``make cosim layout merged``;
vtoi and quad from build/merged):

0. Before any change (baseline on the extracted core):
   ``signoff sim -j 1 --corner ss_cold_high
   benches/design/calreview.toml stab``: pm_vref_deg 22.02 deg (crossings near 15, 15.8 and
   47 MHz), the other loops 65.3 deg or more.
1. XSU2 w = 8 um in place of 2 um (kept):

   - ``signoff sim -j 1 --corner ss_cold_high
     benches/design/calreview.toml stab``: pm_vref_deg 65.27 deg; least other figure
     pm_cm_deg 65.36 deg.
   - ``signoff sim -j 1 --corner X signoff/dobgain.toml stab``:
     pm_vref_deg 67.67 deg at tt, 66.23 deg at ss_cold, 69.82 deg at ff_hot; least other
     figure pm_cm_deg 59.37 (tt), 68.62 (ss_cold), 52.48 deg (ff_hot); every stab row met.
   - ``signoff sim -j 1 --corner ss_cold_high
     --samples 0 benches/design/calreview.toml cal``: residual_mv 0.058 (2.47 mV before,
     schematic), shift_a_mv 14.48, shift_b_mv 14.58, first_strobe_lsb 0.0095, cycles 51,
     code 127 (63 + 64), offset before the search 0.094 mV.
   - ``signoff sim -j 1 --corner ss_cold --samples 0
     signoff/dobgain.toml cal``: residual_mv 0.060, shift_a_mv 12.79, shift_b_mv 15.34,
     first_strobe_lsb 0.0067, cycles 51 (rows 2 mV, 20 mV, 0.1 LSB, 64). The cal rows all
     name samples, so with ``--samples 0`` the output lists none of them; the figures are
     read from the run's log against the rows' limits.
   - ``signoff sim -j 1 --corner ss_cold --samples 0
     signoff/dobgain.toml startup``: settle_us 1.468 (row 2 us, met); the same run with
     XSU2 at 2 um gives 1.410 us; with 8 um, 0.678 us at tt,
     0.229 us at ff_hot (``--corner X signoff/dobgain.toml startup``) and 0.319 us at
     ss_cold_high (``--corner ss_cold_high benches/design/calreview.toml startup``).
   - ``signoff sim -j 1 --corner ss_cold_high
     benches/design/calreview.toml calripple``: from 5 to 7 us, X 0.0126 mV and the branch
     difference 0.075 uA peak to peak (9.34 mV and 23.2 uA before, schematic); from 2 to
     4 us vref 0.094 mV, X 0.104 mV, branch 0.80 uA; at ss_cold (``--corner ss_cold``, same
     configuration) X 0.0192 mV and the branch difference 0.080 uA from 5 to 7 us.
