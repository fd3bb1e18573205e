Search off at ss, 1.98 V, -20 C
===============================

Bench ``cal`` at the added corner ss_cold_high (ss, 1.98 V, -20 C, res and cap high;
benches/design/calreview.toml, schematic, no mismatch) left a residual of 2.47 mV
(2.62 uA) where the offset before the search was 1.78 mV: the search ended on code 128
(62 + 66) and made the offset worse. The row residual_offset holds 2 mV.

What the run shows: the target was 0.8026 V against 0.8194 V with the LO running, 17 mV
low, which moves the differential branch current by less than 0.1 uA (the branch outputs
change by 0.8 uA/V on ``a`` and less on ``b`` in the calibration state, design DC sweep at
the same corner). The differential branch current over the 50 ns before each strobe
jumped by up to 5 uA from trial to trial (-2.75, +1.96, -0.50, -1.91, +2.54 uA over the
first five), while both nodes stayed within 1 to 7 mV of the target in the same window,
and the whole trial moved ``a`` by 41.7 mV (13.5 mV at ss_cold). first_strobe_lsb was
2.26 LSB against the 0.1 LSB that the project row holds at the three main corners. The
branch currents have not settled from the trial's own step when the sense integrates:
the search sees its own disturbance and not the branch offset.

At ss, 1.62 V, 85 C (ss_hot_low) the same bench ended within the residual (0.026 mV), but
the target was 0.8151 V against 0.7947 V with the LO running, 20.4 mV high, and node ``b``
left its voltage in operation by 25.3 mV while the sense integrated (row search_hold_b
holds 20 mV at the three main corners). The target's fit, with VDD standing for the
corner, misses by about 20 mV either way at the crossings of supply and process.

Fix: not made yet. Which node carries the trial's step into the branch currents at
ss_cold_high has no run yet; a target that follows the quad's own bias (vlob) and not VDD
is the fix the fit points to. The case is kept here until a run passes at both corners.
