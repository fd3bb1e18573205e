Delay line in the benches stopped the transient
===============================================

With four searches, DONE rises 4 clocks later at ss_cold than at ff_hot, because the
supply-ready follows the bias start after EN. To stop each run a fixed time after DONE
and to change the gain pins 10 ns after it, the benches first delayed DONE through an ideal
lossless line (a T element with 1 Mohm impedance, matched at its far end) and stopped the
run when the delayed copy rose. Some runs ended with "Timestep too small" at 1.34 to 1.50 us,
while the bias started and DONE was still low: ``top`` at tt and ss_cold and ``offsets`` at
ss_cold (plant 79.2), each naming a different source's branch. The same deck with the line
replaced by an RC ran through that time.

Fix: no delay line. The control script stops the run on DONE itself (``stop when``), sets a
second stop at DONE plus the time the bench needs, and resumes. The gain pins in ``top``
follow DONE through a 10 kohm, 1 pF RC and a smooth (logistic) source, and the LO and IF
gates are smooth functions of DONE too. ``offsets`` at ss_cold (plant 79.2) then ran to
20 ns after DONE in 365 s and met its row with 0.19 LSB.
