Supply-ready threshold set by a threshold voltage
=================================================

The supply-ready compares a tap of VDD with the gate-source voltage of one nfet at a current
mirrored from the bias (``ip/bias.sp``, XRDT, XRDB, XDN, XDP). Design bench ``ready``
(schematic, supply ramp 0 to VDD in 20 us, EN tied to VDD) gives the supply at which READY
rises:

.. list-table::
   :header-rows: 1

   * - Tap
     - ff_hot
     - tt
     - ss_cold
   * - 0.55 VDD (first cut)
     - about 1.1 V, set by the bias start
     - not run
     - 1.28 V, set by the bias start
   * - 0.45 VDD
     - 1.47 V
     - not run
     - 1.61 V, 10 mV under the lowest supply
   * - 0.49 VDD (kept)
     - 1.30 V
     - 1.40 V
     - 1.48 V

At 0.55 the detector tripped below the start of the bias, so READY followed the bias alone,
0.95 V (ff_hot) to 1.19 V (ss_cold): a slow supply would be calibrated near 1 V. At 0.45 the
slow corner comes within 10 mV of 1.62 V. The tap of 0.49 keeps 140 mV at ss_cold. With no
band-gap on the die, the spread of about 0.15 V between the corners stays, and a supply that
has not settled at its final value within 6 us (the 120-clock wait) of passing the threshold
must be handled by holding EN low (datasheet, *Power-up and calibration*).
