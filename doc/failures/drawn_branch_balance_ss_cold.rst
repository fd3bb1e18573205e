Branch balance over the limit on the drawn stage
================================================

``ifbw`` on the extracted ``vtoi`` and quad (``signoff sim -j 2 signoff/dobgain.toml ifbw
--corner C`` with the ``[[cell]]`` keys of both, extracted) gave a branch balance of 0.57
to 1.08 dB at ss_cold, limit 1.0; the schematic gave 0.47 to 0.82 dB. At the crossing
corners (``benches/design/crossings.toml`` on the same extracted cells) it reached
1.37 dB at ss_cold_passive_low and -0.80 dB at ss_hot_low. At ss_hot_low the two quad
states differed by 1.13 dB at 10 MHz: +0.33 dB with one pair on, -0.80 dB with both
pairs half on. No length of RS5 met both ends.

Cause: with both quad gates at vlob each switch carries half the branch current at a
higher source, and a and b fall by about 0.2 V. At ss 1.62 V 85 C (schematic, quad of
four fingers a switch) a sat at 0.63 V, which left M5 30 mV of VDS over Vdsat; its gm fell
from 5.95 to 5.38 mS and its gds rose from 0.17 to 0.72 mS against the one-pair-on state.
gm5 sets the branch-a admittance at X, so i(a) fell and i(b) rose, by 0.46 and 0.53 dB of
Norton current. The lower output impedance of a (4.5 kohm against 21 kohm for b at
10 MHz, into the quad's 133 ohm) moved the ratio by 0.15 dB of the 1.13 dB only. M4C,
as squeezed, moves b by a few hundredths of a dB, since it only passes M4's current.

Fix: the quad switches have eight fingers of 5 um in place of four, drawn ABBAABBA, so a
and b sit 45 mV higher with both pairs half on (M5 77 mV over Vdsat at ss 1.62 V 85 C),
and RS5 and RS5B are 3.3 um long in place of 2.95 um to centre the ratio. A wider M5
halved the spread too, but its longer RS5 made the balance follow the resistor corner
(1.3 dB between ss_cold_passive_low and ff_hot_passive_high); a twelve-finger quad gave
0.81 dB at most, extracted, but 1.6 dB less conversion gain at ss_cold.

Extracted, the balance is now 0.03 to 0.66 dB at tt, 0.34 to 0.82 dB at ss_cold and 0.01
to 0.32 dB at ff_hot; the schematic gives 0.73 dB at most over the eight corners. The
extracted crossing ss_cold_passive_low still reaches 1.13 dB at 80 MHz with one pair on:
the drawn stage keeps a peak near 80 MHz, 0.3 dB above its 10 MHz value, that the
schematic does not have, and ``coregm`` of the core's configuration, with its tails held
0.3 V above X, reaches 0.84 dB at ss_cold at this length, so RS5 cannot be made longer.
The next step is more VDS for M5 (a lower Vdsat at the same gm R) and the 80 MHz peak.
