Branch balance over the limit on the drawn stage at ss_cold
===========================================================

``ifbw`` on the extracted ``vtoi`` and quad (``signoff sim -j 2 signoff/dobgain.toml ifbw
--corner ss_cold``) gives a branch balance of 1.078 dB, limit 1.0; the schematic gives
0.822 dB. With one pair of the quad on, i(a)/i(b) is 0.94 dB at 10 MHz and peaks at
1.08 dB near 80 MHz, where the schematic's stays at 0.82 dB. Dropping each net's wiring
from the extracted netlist in turn (diagnostic runs, same bench and corner) moves the
peak to 0.97 dB without ``gb``'s wiring, to 0.91 dB without that of the branch-b gates
(0.92 dB without only their 36 and 38 fF to VSS, the bottom plates of ``XCX`` and
``XCG``), and to 1.72 dB without ``g5``'s.

Cause: the schematic leaves 0.18 dB of margin at ss_cold, and the drawn branch-b
gates and ``gb`` carry more load than its branch-a side.

Fix: not made yet. The bottom plates follow the schematic's plate order, so the
remedies are the gate side of the capacitors in the schematic, or the balance trimmed
there with the drawn loads in view.

Attempts
--------

Cause found by a run (schematic, ss 1.62 V 85 C, quad of four fingers): with both quad
gates at vlob, a and b fall by about 0.2 V and M5 keeps only 30 mV of VDS over Vdsat; its
gm falls from 5.95 to 5.38 mS and its gds rises from 0.17 to 0.72 mS, so i(a) falls and i(b)
rises by 0.46 and 0.53 dB between the two quad states. The lower output impedance of a
(4.5 kohm against 21 kohm for b, into the quad's 133 ohm) accounts for 0.15 dB of that.

Each attempt below is extracted, ``ifbw`` at tt, ss_cold, ff_hot and the five crossings of
``benches/design/crossings.toml``, worst |ratio| over all eight:

1. RS5 alone, 3.35 and 3.5 um: ss_cold 0.74 and 0.62 dB, but ss_hot_low (both pairs half on)
   1.33 and 1.53 dB; no length meets ss_hot_low and ss_cold_passive_low together.
2. Quad of eight fingers a switch and RS5 3.6 um: 0.885 dB, but the core configuration's
   ``coregm`` balance reaches 1.153 dB at ss_cold.
3. Quad of twelve fingers and RS5 3.72 um: 0.808 dB, at 1.6 dB less conversion gain at
   ss_cold (-5.18 dB).
4. Quad of eight fingers and RS5 3.3 um: a and b sit 45 mV higher with both pairs half on;
   0.82 dB at ss_cold, 1.13 dB at ss_cold_passive_low. The whole main configuration on this
   drawn core (``signoff run``, extracted vtoi and quad, every corner and sample) gave no
   figure at tt for the top bench (a 40 ps step in its window, since mended in the bench) and
   met every other built row but two: conversion gain -4.29 dB, bandwidth 153 MHz, balance 0.82 dB, residual
   0.34 mV, stability least 52.5 deg, startup 1.41 us; search_hold_a 27.9 mV and
   search_hold_b 23.5 mV at ff_hot (row 20 mV), because the sampled target was fitted to the
   quad of four fingers. Kept, with the target fitted again (design note: Sampled target
   off on the drawn quad of eight fingers).

Fix: the quad of eight fingers a switch and RS5 3.3 um (attempt 4), in the schematic and the
drawing; the main configuration simulates this drawn core extracted (CI run of 505d46f:
branch balance 0.82 dB at ss_cold, search_hold_a/b 18.3 and 17.7 mV). It leaves the crossing
ss_cold_passive_low at 1.13 dB, over the row (listed in ``signoff/pending``,
branch_balance_crossing). Attempt 3 meets every corner and crossing, at 0.9 dB less
conversion gain than attempt 4 and with the sense's target still to be fitted to it; it has
no whole run.
