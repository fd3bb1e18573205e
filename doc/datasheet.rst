dobgain datasheet
=================

dobgain is a variable-gain up-converter for the 2.44 GHz transmit path of a low-power
radio, on SKY130 (sky130A). It converts a 10 MHz IF from a 50 ohm source with a 2.43 GHz
differential LO to the upper sideband at 2.44 GHz into 50 ohm. You choose one of four gain
steps, 3 dB apart, with the pins G1:G0; the IF bandwidth stays the same at every step.
At power-up the block nulls its own carrier leakage: a SAR search sets an 8-bit current trim
for each gain step and stores it, and DONE tells you when the block is ready. It runs from
1.62 to 1.98 V over -20 to 85 C.

Block diagram
-------------

.. code-block:: text

               +------ bias (constant-gm, start-up, supply-ready): currents, vifb, vref, vcas, vlob, READY
               |
   IFIN -Cin-+-SSF--ladder R(gsel)--X--micromixer--a--+   +--quad--outp--+ L1
    (50 ohm)  Rb                     | (M5 + op-amp)   |   |   |          C      (coils outside
                                     | (M3/M4)         b--+   |   outn----+ L2    the core)
                                     |                 |  |   |          |
                            trim DAC (8 bit) -> a, b   sense -+  LOP/LON  +-Cc- outbuf -Cdc- RFOUT
                                                       StrongARM
   CLK (50 ohm) -> clkbuf -> SAR logic -> trim, gsel, hold, swap, eq, strobe, DONE
   G1:G0 ----------------------^   READY from bias, EN -----^

The IF drives a super source follower. Its output current goes through a switched
res_high_po ladder into the low-impedance node X of a micromixer, whose two branch
currents a and b are held equal in magnitude and opposite in phase by one fully
differential op-amp. The difference of the branch currents is the ladder current, so the
gain changes with the resistor and not with the bandwidth. A Gilbert quad switches the
branch currents, an LC current combiner adds the two halves, and a resistive shunt-feedback
buffer drives 50 ohm. The combiner coils are modelled as an inductor with a series
resistor (Q = 10) and lie outside the drawn core.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IFIN
     - in
     - IF input, 10 MHz, from a 50 ohm source; AC coupled on chip
   * - LOP, LON
     - in
     - differential LO, 2.43 GHz, 0.4 V peak a side behind 50 ohm
   * - RFOUT
     - out
     - upper sideband at 2.44 GHz into 50 ohm, AC coupled on chip
   * - CLK
     - in
     - calibration clock, 20 MHz, rail to rail
   * - EN
     - in
     - enable, active high; low powers the bias down and resets the logic
   * - G1, G0
     - in
     - gain step: 11 highest, 00 lowest, 3 dB apart
   * - DONE
     - out
     - high when the calibration is complete and the block is ready

Operation
---------

Power-up and calibration
~~~~~~~~~~~~~~~~~~~~~~~~

Keep the LO and the IF off until DONE rises. The logic is held in reset while EN is low
or while the bias block's supply-ready signal READY is low. READY rises when the bias
current runs and VDD is above a detector threshold (1.29 V at ff_hot, 1.37 V at tt and
1.45 V at ss_cold on a 20 us ramp; design bench ``ready``, schematic), after a further
0.35 to 0.5 us while the bias current charges a capacitor from 0 V. You can therefore tie
EN to VDD: the calibration starts by itself once the supply is up.

The supply must reach 1.62 V before the first comparison, 120 clocks (6 us) after READY.
The detector threshold is set by a transistor threshold, not a band-gap, so on a supply
that rises more slowly than about 28 mV/us past 1.45 V, hold EN low until the supply is
up. The detector has no hysteresis: a supply dip below its threshold resets the logic,
DONE falls, and a new calibration starts when the supply returns. Turn the LO and IF off
whenever DONE is low.

After the release of the reset the logic waits 120 clocks, then searches one trim code for
each gain step, highest first, and stores it. Each search takes 51 clocks; the steps after
the first are preceded by 24 clocks in which the branch currents settle to the new step.
Four clocks after the last search DONE rises. The G1:G0 pins are read only after DONE.

.. list-table::
   :header-rows: 1

   * - Interval
     - Clocks
     - At 20 MHz
   * - EN and READY high to the release of the reset
     - 1 to 2
     - 100 ns at most
   * - wait before the first search
     - 120
     - 6.0 us
   * - one search
     - 51
     - 2.55 us
   * - gap before each of the three lower steps' searches
     - 24
     - 1.2 us
   * - last search to DONE
     - 4
     - 200 ns
   * - release of the reset to DONE
     - 400
     - 20.0 us

Gain steps
~~~~~~~~~~

After DONE you can change G1:G0 at any time, with the LO and the IF running. The pins pass a
two-flop synchroniser, and the step changes only when the synchronised value has been the
same on two consecutive clocks: the ladder and the stored trim code of the new step change
together, 4 to 5 clocks after the pins. No search runs after DONE; to calibrate again,
take EN low and high.

A new calibration also needs EN low and high after a large change of temperature or
supply, because the codes are found once, at power-up.

