Branch loops held at the op-amp output
======================================

With one fully differential op-amp driving both branches, ``stab`` first broke each branch
loop at its op-amp output and held the other output in AC. The common-mode loop then held
the measured output as well, because their sum was pinned, and the cascode loop gave a
return ratio of 0.45 at all frequencies, with no unity crossing (schematic, tt).

Fix: each branch loop is broken at its input port of mixin, and the other branch's input
port is fed its DC through a large inductor and held in AC by a large capacitor, so the
op-amp and its common-mode loop run as in operation. The bench also prints the margin of
the common-mode loop (72, 79 and 68 deg at tt, ss_cold and ff_hot) and of the joint return
ratio at the op-amp input.
