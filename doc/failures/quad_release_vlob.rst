Quad bias lost while the quad is held
=====================================

The hold switches pulled both quad gates to ground through the 20 kohm bias resistors, so
during the search they drew 70 uA from vlob, which the bias block makes from 40 uA: vlob
sat at 0.51 V instead of 1.52 V (operating point, schematic, tt). Opening the path from vlob
while held removed that load but not the recovery. On release the two 1 pF LO coupling
capacitors had to charge from 0 V to vlob through the resistors, and vlob, with 0.8 pF of
its own, fell to 1.12 V and was still 11 mV low 300 ns later (bench ``cal``, schematic, tt,
no mismatch). The quad sources followed the gate bias up by 9 mV over the 250 ns after
DONE, so DONE could not mean ready without a wait of about 600 ns.

Fix: the hold cuts each quad gate from its coupling capacitor with a pfet and pulls the
gate low. The capacitors stay at vlob through the search, and on release only the 90 fF
of quad gate and switch is charged from them. The gate bias is within 1 mV of vlob about
150 ns after release, inside the four clocks that the logic waits before DONE.
