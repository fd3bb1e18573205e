Branch currents still settling at the first strobe
==================================================

With a start-up wait of 40 clocks (2 us), the differential branch current at ss_cold was
still rising by 0.25 uA every 50 ns when the search started, and it moved by 0.39 uA
(0.7 LSB) between the first strobe and the last one (bench ``cal``, schematic, no
mismatch). The MSB decision tolerates that, but a decision made late in the direct search
sees a different current than the swapped search, so the two do not cancel the sense
offset exactly. The plan's budget is 0.1 LSB at the first strobe.

Fix: the logic waits 60 clocks. The same run then gives 0.019 uA between the first and
the last strobe at ss_cold, 0.001 uA at tt and 0.05 uA at ff_hot.
