Sense amplifiers short of their target
======================================

The first servo amplifiers of the sense were single-stage, with a 2 um by 0.5 um pfet
mirror load, driving common-gate devices of 60 um by 0.15 um. At tt they left branch
node a 21 mV below the target (0.844 V against 0.865 V) because the output sat 0.35 V from
the balance point of a gain of about 30. At ss_cold the common-gate gate needed about
1.6 V and the output stopped at 1.47 V, so node a stayed 60 mV below the target (0.666 V
against 0.726 V; bench ``cal``, schematic, no mismatch).

Fix: common-gate devices of 360 um (lvt), which need 0.15 V less gate drive, and a
two-stage amplifier whose second stage runs at the load density of the first, so it has
no systematic offset, and whose pfet output reaches VDD - 0.1 V. The branch nodes now
sit within 1 mV of the target at every corner.
