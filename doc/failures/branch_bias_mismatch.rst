Branch balance following the bias current
=========================================

M5's degeneration is a fixed resistor, so gm5 R, and with it the branch balance, follows the
branch bias. Over corners the constant-gm reference holds gm R, but its own mismatch does not
cancel. ``ifbw`` with mismatch (schematic, ss_cold, 5 samples) gave |i(a)/i(b)| up to
0.77 dB (sigma 0.19 dB); the worst sample had 10 % less current in the constant-gm core
and 14 % less in the branches, from 10/1 core devices and 2/0.5 mirror units.

Fix: core devices and their mirrors at 20/2, and the mixin mirror at 4/1 units with twice
the reference current. The same run gave up to 0.62 dB (sigma 0.14 dB). With the final
circuit, whose draws differ, it gave up to 0.68 dB (sigma 0.21 dB) and at most 2.5 deg.
