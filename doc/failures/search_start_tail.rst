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

The V-to-I stage with the fully differential op-amp brought the tail back, larger. With
the 60-clock wait the differential branch current at ss_cold rose from 8.99 uA at the
first strobe to 9.50 uA at the last one (bench ``cal``, schematic, no mismatch), while
the branch nodes stayed within 1.5 mV of the target at every strobe. A wait of 120
clocks alone made it worse, 1.35 uA: the circuit had settled by then, and the tail came
from the connection of the sense. The sense moves the branch nodes from the static
voltage to the target, about 0.2 V higher, two clocks before ``hold``. The op-amp
outputs answer that step, and the regulating loop of branch b reaches its gates through
coupling capacitors, so the branch-b current steps by about 1 uA and returns with a time
constant of about 1 us.

Fix: the logic waits 120 clocks (6 us at 20 MHz), and the sense connects 60 clocks
(3 us) before ``hold``, after the target is sampled. The same run then gives 0.004 uA
between the first strobe and the last at ss_cold, 0.001 uA at tt and ff_hot.
