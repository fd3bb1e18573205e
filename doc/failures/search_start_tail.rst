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

The V-to-I stage with the fully differential op-amp brought the tail back. Its branch-b
gates are tied to the reference diode until a timer trips, 2.1 us after EN at ss_cold, and
the op-amp outputs then settle with a time constant of about 1 us. With the 60-clock wait
the differential branch current at ss_cold rose from 8.99 uA at the first strobe to
9.50 uA at the last one, 0.51 uA (bench ``cal``, schematic, no mismatch), while the
branch nodes stayed within 1.5 mV of the target at every strobe.

Fix: the logic waits 120 clocks (6 us at 20 MHz).
