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
0.35 to 0.5 us while the bias current charges a capacitor from 0 V. With EN tied to VDD
the calibration therefore starts by itself, under the rule on the supply's rise below.

The supply must be at its final value before the first comparison, 120 clocks (6 us) after
READY, because each code is found at the supply of its search. The detector threshold is
set by a transistor threshold, not a band-gap, so it moves with the corner; of the
thresholds above, the lowest is 1.29 V at ff_hot. You can tie EN to VDD only if the supply
has settled at its final value within 6 us of passing 1.29 V; otherwise hold EN low until
VDD has settled. The detector has no hysteresis: a supply dip below its threshold resets
the logic, DONE falls, and a new calibration starts when the supply returns. Turn the LO
and IF off whenever DONE is low.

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

The codes are found at one supply and temperature and are not tracked. A later change of
the supply within its range, or of the temperature by some tens of degrees, can raise the
carrier leakage above -45 dBm, so take EN low and high after any change of supply or
temperature since DONE.

Specification
-------------

The figures below come from the CI run of revision aabca20 (``signoff run
signoff/dobgain.toml`` on a clean clone, 8 cores), which simulates the drawn V-to-I stage
and quad from their extraction (capacitance, parallel fingers merged) and every other block
as transistors from its schematic. Model figures come from the Python model (document
*Python model*), with the runs named there. That run was not green: two of its mismatch runs
(``cal`` at ss_cold sample 6 and ``top`` at tt sample 1) stopped with a time step too small
under the KLU solver, which was then removed from the benches (design note: Extracted V-to-I
stage over the gain bench's allowance); ``cal`` ss_cold sample 6 and ``top`` tt sample 1 were
rerun without KLU by hand and gave 0.21 mV and -72.7 dBm (-69.2 dBm after the step change). The ``comp`` run at tt of that CI run passed its
20-minute allowance on an overloaded machine and gave no figure. A whole CI run of the
revision without KLU has not been made.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Source
   * - Conversion gain, highest step, every corner
     - >= -8 dB
     - -4.29 dB at ss_cold, +0.16 dB at tt, -2.10 dB at ff_hot (``gain``)
     - extracted
   * - Each adjacent step
     - 3.0 +- 0.6 dB
     - 2.87 to 2.98 dB (``gain``)
     - extracted
   * - IF -3 dB bandwidth, every step
     - >= 80 MHz
     - 153 MHz worst (ss_cold, highest step); spread 17.2 % (``ifbw``)
     - extracted
   * - Gain compression at -18 dBm output
     - <= 1 dB
     - 0.17 dB at ss_cold (``comp``)
     - extracted
   * - Residual branch offset, 20 samples at ss_cold
     - <= 2 mV
     - 0.39 mV worst of the 19 samples that ran (``cal``); sample 6 0.21 mV by hand
     - extracted
   * - Search length, one search
     - <= 64 clocks
     - 51 clocks; whole calibration 401 to 402 clocks (``cal``)
     - extracted
   * - Trim reach and step at the IF input, highest step
     - >= 20 mV, < 1 mV
     - 34.9 mV at ss_cold; 0.49 mV at ff_hot (``trim``)
     - extracted
   * - LO feedthrough, every corner
     - <= -45 dBm
     - -67.2 dBm at ff_hot; -72.3 dBm at tt, -77.8 dBm at ss_cold (``top``)
     - extracted
   * - LO feedthrough, 5 mismatch samples a corner
     - <= -45 dBm
     - -54.6 dBm worst (tt sample 5) of the samples that ran (``top``)
     - extracted
   * - LO feedthrough after a change to the lowest step (project row)
     - <= -45 dBm
     - -53.3 dBm worst (tt sample 5); -63.8 dBm at ff_hot nominal (``top``)
     - extracted
   * - Supply power at tt
     - <= 22 mW
     - 17.0 mW (``top``)
     - extracted
   * - Start-up and supply-ready, EN tied to VDD
     - settle <= 2 us
     - settle 1.48 us at ss_cold; READY 0.27 to 0.54 us after the ramp (``startup``)
     - extracted
   * - OIP3 at tt (stretch)
     - >= -8 dBm
     - +0.49 dBm (``twotone``)
     - extracted
   * - Model against transistors, conversion gain
     - <= 0.5 dB
     - 0.065 dB (tt), 0.159 dB (ss_cold), 0.082 dB (ff_hot)
     - model
   * - Step error of the model
     - printed
     - -0.13 to -0.03 dB
     - model

Calibrated-leakage yield
~~~~~~~~~~~~~~~~~~~~~~~~

The figures of this section and the model rows of the table come from the model bench run
with ``signoff sim`` at each corner on revision f68c7e5 (document *Python model*); the
plot shows the first 400 draws of its ss_cold run. At 1.62 V (ss_cold) the model draws
10,000 parts from the simulated offset sigmas (seed 1)
and gives a yield of 99.29 % at -45 dBm; the record of 100,000 draws gives 99.27 %. The
parts that miss have a pre-trim offset of 36 to 55 mV, outside the trim's reach of
34.9 mV: the simulated offset has a sigma of about 12 mV and a mean of +8.8 mV at ss_cold,
larger than the plan's 5 mV sigma. The 20 transistor samples of the residual row all lie
inside the reach.

.. image:: datasheet_leakage.png

Noise
~~~~~

The output noise floor is an estimate from ``.noise`` of the V-to-I stage, carried to RFOUT
by the model's chain: -137.9 dBm/Hz at tt, -142.7 at ss_cold and -139.7 at ff_hot (model).
ngspice has no periodic noise analysis and its devices are silent in transient, so the
quad's switching noise and the noise folded from the LO harmonics are not in it.

Conversion gain against IF frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: datasheet_gain.png

The gain bench's 10 MHz figure of each step, shaped by the branch-current response of
``ifbw`` with the quad static (extracted core, tt).

Layout
~~~~~~

The V-to-I stage and the quad are drawn in Magic Tcl from the kit's device generators
(document *Core layout*): a common-centroid quad, common-centroid op-amp input pair and
matched branch mirror, with guard rings. ``signoff/dobgain_core.toml`` signs the drawing
off with zero DRC errors in KLayout and Magic and an LVS match.

.. image:: layout.png

Known limits
~~~~~~~~~~~~

- The branch balance at the passive crossing ss 1.62 V -20 C with res and cap low is
  1.13 dB (row 1 dB); the sense servos lack headroom at ss_cold; at ss 1.62 V 85 C a search
  moves branch node a by 23.1 mV (row 20 mV). These cases lie outside the three CI corners
  and stand in ``signoff/pending``.
- The quad drives about 1.1 mA a side at 2 f_LO into the combiner in phase; at ff_hot about
  -6 dBm at 4.86 GHz reaches RFOUT (model bench, not judged by a row).
