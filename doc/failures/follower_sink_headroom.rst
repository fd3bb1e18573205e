Follower sink without room at the IF peak
=========================================

At the -18 dBm-output peak at ss_cold the follower output fell to 0.153 V and its 1 mA sink
(L 0.5, Vdsat 0.14 V) kept 12.7 mV above saturation, because X, and with it ssfo, sat at
0.29 V. Raising X alone was not possible: the follower's drain sat at 0.6 V below the shunt
device's 1.02 V VSG, and M5's drain is held by the quad from vlob, whose source ran out of
room at ss, 1.62 V, 85 C.

Fix: the sink at L 0.15 (Vdsat 72 mV at ss_cold), an lvt shunt device that puts the
follower's drain 0.7 V below VDD, X raised by about 25 mV at ss_cold, and vlob stacked on
vref so that M5's VDS no longer depends on X. vlob's source now runs from a wide diode in
weak inversion (Vdsat 0.1 V), because a mirror of the bias core was in triode at ss, 85 C.
``headroom`` (schematic, IF set for -18 dBm out from the ``gain`` bench at each case) gave
a least margin of 100 mV (the sink) at ss_cold and 68 mV (M5) at ss, 1.62 V, 85 C, and
op-amp and follower outputs at least 252 mV from either rail.
