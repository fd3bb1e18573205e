Op-amp offset from unequal output levels
========================================

With the common mode held at vcas, the M5 gate sat 0.16 V above the branch-b output, so the
two output sources (L 0.15) ran at different VSD and currents, and the first stage had to
make up the difference. X sat 3.5 mV below vref at tt and 10.0 mV below at ff_hot (DC,
schematic), a ladder DC current that moves with the step.

Fix: the branch-b cascode gets the same 116 ohm degeneration as M5 and its replica in the
bias block a scaled copy, so vcas sits at the DC level of the M5 gate and both outputs sit
together; output devices at L 0.3 and 0.35. X now sits 0.3 to 0.5 mV below vref.
