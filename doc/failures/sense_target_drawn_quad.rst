Sampled target off on the drawn quad of eight fingers
=====================================================

With the drawn core extracted and the quad of eight fingers (RS5 3.3 um; design note:
Branch balance over the limit on the drawn stage, attempt 4), the whole main configuration
missed search_hold_a at 27.9 mV and search_hold_b at 23.5 mV at ff_hot (row 20 mV).

Cause: the sense's sampled target was fitted to the quad of four fingers. Bench ``cal`` on
the extracted core with the old capacitors (``signoff sim -j 1 --corner X --samples 0
signoff/dobgain.toml cal``, X = tt, ss_cold, ff_hot, no mismatch) gives a rise of the branch
nodes with the LO running (running less static voltage) of 178.2, 184.8 and 162.5 mV, and a
lift of the target of 176.2, 197.4 and 155.9 mV: 12.6 mV high at ss_cold and 6.6 mV low at
ff_hot. The drawn quad's rise leans less on VDD than the lift's 0.091 VDD.

A second part is the servos' own offset. A probe of the 14 trials at tt, samples 1 and 2
(the same deck with each trial's extremes of a and b printed), shows each servo holding its
node at a steady distance from its operating voltage through the search: a at -15 mV and b
at -7 mV in sample 1, a at -6 mV and b at -12 mV in sample 2, with the target 8.8 and 7.1 mV
(sample 1) and 2.9 and 5.0 mV (sample 2) below them. Each node therefore sits 0 to 7 mV
below ``ts``; the worst trials add a transient of up to 8 mV (trial 1 on b and trial 9 on a).

Fix: the lift refitted on nb and VDD to the rise at the three corners, then set about 3 mV
higher so that the servos' offset is centred: XCS 22.88 um, XCN 17.81 um and XCV 6.6 um a
side in place of 19.1, 20.68 and 9.51 um (about 0.32 nb less 0.044 VDD in place of 0.43 nb
less 0.091 VDD, scaled by the capacitor areas and not measured; the same total capacitance
on ``ts``).

Runs, extracted core, ``signoff sim -j 2 --corner X --samples 5 signoff/dobgain.toml cal``:

.. list-table::
   :header-rows: 1

   * - Capacitors (XCS, XCN, XCV)
     - tt a / b
     - ss_cold a / b
     - ff_hot a / b
   * - 22.93, 17.71, 6.6 um (the fit alone)
     - 19.95 / 20.35 mV
     - 13.72 / 19.95 mV
     - 19.24 / 15.25 mV
   * - 22.88, 17.81, 6.6 um (kept)
     - 17.24 / 17.65 mV
     - 14.18 / 17.31 mV
     - 18.25 / 14.89 mV

Worst of five samples each; with the kept capacitors residual_offset is 0.19 mV at worst and
first_strobe 0.011 LSB at worst (rows 2 mV and 0.1 LSB). The margin to the 20 mV row is
1.7 mV at ff_hot: the servos' offset, not the target, takes most of it.
