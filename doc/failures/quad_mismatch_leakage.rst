LO feedthrough from the quad's own mismatch
===========================================

After the change to ``mult=`` the LO feedthrough samples still spread far more than the
calibration residual explains. Short runs split it into parts: the whole transmit path at the
highest step with the LO on, the IF off and the trim forced to two codes, the LO read at RFOUT
as a phasor over 300 to 400 ns, and the branch DC difference read from meters at the quad
sources. Two codes give the phasor's slope against the branch DC difference, so each run gives
the leakage left where the branch DC difference is zero, which is what an exact calibration
leaves, and the part of it that no trim code can cancel (the part at right angles to the slope).
Mismatch was switched on in one block at a time.

The quad's threshold mismatch is the largest part. With mismatch in the quad alone
(schematic, tt, seed 1) the leakage at zero branch offset was 1.38 mV at RFOUT (-47.2 dBm),
1.27 mV of it out of the trim's reach, against 0.08 mV (-71.5 dBm) with no mismatch. It is
linear in the mismatch (twice the mismatch gave twice the term) and it grew, not shrank, with
four times the quad's area. Its path is the two 1 pF capacitors from the common-source
nodes to ground. A threshold difference within a switching pair moves the common-source node
between the two LO half-cycles, a square wave at f_LO of about 0.64 times the difference. The
grounded capacitor turns it into a current at f_LO, which the pair draws from both outputs
alike. The combiner passes common-mode current to RFOUT at 57 ohm against 425 ohm for the
differential signal (AC at 2.43 GHz, tt), so the term reaches the output. Without the
capacitors the term was a third as large, but the 2f_LO ripple that they were put in for
(design note: LO feedthrough from the branch nodes) returned.

Fix: one MIM capacitor between the two common-source nodes in place of the two grounded
ones. The 2f_LO ripple that converts to LO is the difference between the two nodes, which the
floating capacitor holds, while the f_LO current that a threshold difference drives through it
leaves one pair and enters the other, so it adds nothing common to the outputs.

Its size came second. At 4 pF the capacitor and the switches' source resistance form a
differential pole near 80 to 110 MHz (an estimate from the switches' 1/gm at rest), which the
branch meters don't see, because it sits between the meters and the quad. It is now 1.5 pF.
The same split runs with mismatch in the quad alone (schematic, seeds 1 and 4, output buffer
and combiner as committed) left at zero branch offset -56.7 dBm at tt, -63 dBm at ss_cold and
-52.4 dBm at ff_hot in the worse seed; 1 pF gave -50.3 dBm at ff_hot. Bench ``gain`` at the
highest step with 1.5 pF (schematic, no mismatch): -0.22 dB at tt, -3.34 dB at ss_cold,
-4.68 dB at ff_hot, against -0.26, -3.41 and -4.70 dB with 4 pF.
