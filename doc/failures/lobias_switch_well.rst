LO switch junctions moving the quad gate bias
=============================================

The pfet that connects each quad gate to its LO coupling capacitor first had its well on
VDD. The LO swings the channel to vlob + 0.38 V, which is 1.80 V at ss_cold against a
1.62 V supply, so the drain and source junctions opened on every LO peak. The quad gates
then sat 15 mV above vlob at ss_cold and 3 mV above it at tt with the LO running (bench
``cal``, schematic, no mismatch), and the branch voltage in operation moved with them.

Fix: each switch sits in a well of its own, tied to its capacitor side. Its junctions no
longer conduct on the LO peaks, and the quad gate bias is that of vlob again.
