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
