Sense output swing moving a branch node
=======================================

With common-gate devices of 240 um by 0.15 um and steering switches of 1 um, the branch
node on the output side of the sense followed ``sp``. In a trial with a large error
``sp`` moved by 0.1 to 0.3 V within 10 ns of ``eq`` falling, and the node moved by up to
84 mV over the trial at tt and by 26 mV between the release of ``eq`` and the end of the
strobe (bench ``cal``, schematic, no mismatch). Two paths carried it: the barrier lowering
of the 0.15 um device, whose source moved by 64 mV per volt of drain, and, larger, its
gate-drain capacitance, which moved the gate because the 1 um switch, 2 to 5 kohm, cut it
off from its amplifier at those frequencies.

A 10 kohm load across ``sp`` and ``sn`` cut the swing by a third, but the gain fell to
2.7 mV a LSB and one decision of the direct search at ff_hot went the wrong way: the
residual rose from 0.03 mV to 0.51 mV. A 20 kohm load changed little, because the
mirror's own 4.4 kohm sets the gain. Both loads were taken out.

Fix: common-gate devices of 360 um by 0.25 um (22 mV per volt), 8 um steering pfets, so
the amplifier holds the gate, and 1 pF on ``sp`` and on ``sn``, which halves the slew of
``sp``. Between the release of ``eq`` and the end of each strobe the nodes then stay
within 4.3 mV (``a``) and 10.2 mV (``b``) of their voltage in operation at tt, and within
6.3 and 6.9 mV at ff_hot, with the residual back at 0.17 and 0.03 mV.
