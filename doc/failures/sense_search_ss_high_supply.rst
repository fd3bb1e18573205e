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

Cause at ss, 1.98 V, -20 C: not the sense. The vref replica loop of the bias block has
21.97 deg of phase margin there (bench ``stab``, pm_vref_deg, benches/design/calreview.toml,
schematic; unity-gain crossings near 15, 15.9 and 47 MHz; the row stability_vref holds 45 deg,
and the three main corners give 66.5 to 70.1 deg). It rings without end at about 16 MHz.
A probe of the start-up and the first seven trials of bench ``cal`` at that corner
(schematic, no mismatch, same deck with vref, X, g5, gb, the branch-b gates, vcas and the
sense nodes saved) shows from 2 us on, before the sense connects, 9.6 mV peak to peak on
``vref``, 9.3 mV on X, 12 mV on g5 and 8.6 mV on the branch-b gates, all at 16 MHz (a 2 us
window), and the differential branch current swinging by +-12 uA at the same rate. The
target ``ts`` held within 0.02 mV and the servo gates within 5 mV over each trial. A 50 ns
integration window catches that 62 ns ripple at a new phase every trial, which is the
trial-to-trial jump of up to 5 uA above. Design bench ``calripple``
(benches/design/calreview.toml, schematic) reads the peak-to-peak ripple from 5 to 7 us,
with the sense connected and the quad not yet held, LO and IF off: X 9.34 mV and the
branch difference 23.2 uA at ss, 1.98 V, -20 C, against 0.022 mV and 0.098 uA at ss_cold.

The target fit: over six corners (tt, ss_cold, ff_hot and the three ss crossings) the rise
that the LO gives the branch nodes, the running voltage less the static one from bench
``cal``, is 0.1801, 0.1953, 0.1534, 0.1917, 0.1654 and 0.1653 V: it follows process and
temperature and hardly VDD (ss at -20 C: 0.1953 V at 1.62 V, 0.1917 V at 1.98 V). A least-
squares fit of the lift on nb and VDD, the two voltages the sense can switch, leaves at best
about +-9 mV at the crossings with +-4.6 mV at the main corners; on nb and vlob it leaves
2.9 mV at all six (0.42 nb - 0.074 vlob). vlob is not a port of the sense, so that target
needs the sense's port list and the netlists that place it changed.

Attempts, all in the sense, none kept (ip/ is unchanged):

1. Target capacitors refitted with the amplifier bias diode at 6 um (attempt 1 of the
   headroom note): 377 um2 to nb, 51 um2 to VDD, 455 um2 to VSS. A short transient of the
   sample and lift (the target deck of design bench ``calstab``, schematic) predicts the
   target less the running voltage at -2.3 mV (ss_cold) and +14.3 mV (ss 1.62 V 85 C); no
   run of bench ``cal`` was made with it.

Fix: not made. The residual at ss, 1.98 V, -20 C needs the vref loop of the bias block
mended (a stab run at that corner shows the margin); the hold at ss 1.62 V 85 C needs a
target that follows vlob. The case is kept here until a run passes at both corners.

Update: the vref loop's ringing at ss, 1.98 V, -20 C came from the constant-gm core's
start-up, left on there (design note: vref loop ringing at ss, 1.98 V, -20 C); with XSU2
at 8 um, ``cal`` at that corner (benches/design/calreview.toml, extracted core, no mismatch,
the target still fitted to the four-finger quad)
ends on code 127 with a residual of 0.058 mV, shift_a 14.48 mV, shift_b 14.58 mV and
first_strobe 0.0095 LSB; the target sits 13.2 mV below the running voltage. The hold at
ss 1.62 V 85 C is still open.

With the target refitted to the drawn quad of eight fingers (design note: Sampled target off
on the drawn quad of eight fingers) and the bias block's start-up fix, bench ``cal`` at the
two crossings (``signoff sim -j 1 --corner X --samples 0 benches/design/calreview.toml
cal``, V-to-I stage and quad extracted, the rest schematic, no mismatch):

- ss 1.98 V -20 C: residual 0.055 mV, shifts of ``a`` and ``b`` 8.0 and 8.1 mV, first
  strobe less last 0.0099 LSB, target 6.7 mV below the running voltage. Met.
- ss 1.62 V 85 C: residual 0.23 mV, but the target is 13.6 mV above the running voltage
  and ``a`` moves 23.1 mV while the sense integrates (``b`` 8.5 mV). Open.
