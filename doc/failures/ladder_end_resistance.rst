Ladder steps of 4 dB
====================

The first ladder used res_high_po 2.85 um wide, lengths taken from the sheet resistance
alone. The steps came out 3.9, 3.2 and 2.9 dB (design bench ``dc``, schematic, tt), because
each segment carries about 144 ohm of head and contact resistance, which is large against
the 165 ohm second segment.

Fix: 5.73 um wide segments, whose head resistance is about 72 ohm, with lengths from
R = 72 ohm + 57 ohm/um x L, and the tap switch's 23 ohm taken off the first segment. The
same bench then gave 2.93, 2.97 and 2.96 dB.
