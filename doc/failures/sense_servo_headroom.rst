Sense servo without room at the low supply
==========================================

Each servo of the sense must hold the gate of its common-gate device at the branch
node plus that device's VGS at 550 uA, about 1.43 V at ss_cold. The pfet output stage of
the two-stage amplifier (16 um by 1 um) then sits at the edge of triode and the tails
(8 um by 1 um) lose their room under the input pair. Design bench ``calhead``
(benches/design/calreview.toml, schematic, no mismatch), over the 14 trials of the search:

- ss_cold: output pfets -6 to +6 mV of VDS - Vdsat, tails -52 to -49 mV; outputs 184 mV
  (``oa``) and 197 mV (``ob``) from VDD.
- ss 1.62 V 85 C: output pfets -218 to -180 mV, tails 7 to 15 mV, the amplifiers' input
  device on ``ts`` -5 and -1 mV, the common-gate device on ``sp`` -14 mV; outputs 88 and
  119 mV from VDD.

The plan's bar is 50 mV of VDS - Vdsat and 200 mV to a rail. The search still ends within
the residual row at ss_cold (bench ``cal``), because the loop gain left is still large.

Fix: not made yet. A wider output pfet buys its own VDS only; the gate level is set by the
branch node and the common-gate VGS, so the room to VDD comes only from a lower
common-gate VGS (wider or shorter devices, which add to the 344 fF that the released sense
puts on each branch node in operation) or from a servo that drives the device's body or
source side instead. The tails need a lower saturation voltage (wider tail and bias diode
at the same ratio); the bias diode's gate voltage ``nb`` also sets the target's lift, so
the target ratios must be fitted again with it.
