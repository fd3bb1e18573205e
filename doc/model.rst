Python model
============

The model in ``model/`` gives you the transmit path's conversion gain at each step, the step
error, the LO leakage that a residual branch offset leaves at RFOUT, an output noise floor,
and the calibrated-leakage yield over a mismatch population. It reads its parameters from a
file that the command bench ``benches/model.py`` writes after its block simulations at one
corner, and the same bench runs the whole path on transistors to compare.

Running it
----------

Run the bench at one corner; it prints every figure as ``model.NAME = value``::

   signoff sim signoff/dobgain.toml model --corner ss_cold --samples 0

It leaves ``model_params.txt`` (the parameters) and ``model_population.csv`` (the first 400
draws: pre-trim offset, stored code, residual and LO leakage) in its run folder. You can run
the model again on a parameter file with another population or seed::

   python3 -m model model_params.txt --population 100000 --seed 1 --csv population.csv

A parameter file that is missing, has an unknown, repeated, non-numeric or non-finite entry,
or lacks an entry makes the model fail with a message and exit status 1.

Equations
---------

The chain from the IF source (open-circuit peak :math:`v_s` behind 50 ohm) to RFOUT is

.. math::

   v_{out} = v_s \, g_{m,k} \, B \left| Z_p k_p + Z_n k_n \right|, \qquad
   G_k = 4 \left( \frac{v_{out}}{v_s} \right)^2
       = 20 \log_{10} \left( 2 \, g_{m,k} B \left| Z_p k_p + Z_n k_n \right| \right) \; \mathrm{dB}

where :math:`g_{m,k}` is the differential branch current per volt of source at step
:math:`k`, :math:`k_p` and :math:`k_n` are the quad's sideband currents into the combiner's
``outp`` and ``outn`` sides per ampere of IF branch current (phasors), :math:`Z_p` and
:math:`Z_n` are the small-signal transimpedances from each side to RFOUT, :math:`B` is the
buffer's sideband gain with the quad's other currents beside the sideband over its
small-signal gain, and :math:`G_k` is the sideband
power into 50 ohm over the available IF power, as the specification defines conversion gain.
The combiner is not symmetric (its two coils differ, and the buffer reads one side), so the
two sides are kept apart: a common-mode sideband current reaches RFOUT too. The quad also
sends about 1 mA a side at 2 f_LO into the combiner, and the buffer mixes the lower
sideband with it onto the upper; :math:`B` holds that term, which moves the gain by -0.6 to
+0.6 dB across the corners (design note: Model gain off by up to 1 dB at the corners). The bench also
prints the quad's switching factor :math:`K_q = |k_p - k_n|` and
:math:`Z_T = B |Z_p k_p + Z_n k_n| / K_q`. The steps are :math:`G_3 - G_2`, :math:`G_2 - G_1`
and :math:`G_1 - G_0`, and each step error is the step less 3.0 dB.

A residual branch offset :math:`r` (differential DC current into the quad) and the direct
coupling :math:`V_d` give LO at RFOUT with one frequency, so they add as phasors:

.. math::

   V_{LO} = K_{LO} \, r + V_d, \qquad P_{LO} = \frac{|V_{LO}|^2}{2 \cdot 50\,\Omega}

Referred to the IF input at the highest step, :math:`r = g_{m,3} v_r`, so 1 mV of residual
gives :math:`|K_{LO}| g_{m,3}` mV at RFOUT (``model.leak_mv_per_mv``).

The noise floor is an estimate from ``.noise``: ngspice has no periodic noise analysis, and
its devices make no noise in a transient. The differential branch current noise at 10 MHz
(V-to-I stage, bias, IF coupling and source, with the quad static) is moved to 2.44 GHz by
the quad and adds to the combiner and buffer's own output noise:

.. math::

   S_{out} = B^2 \left| Z_p k_p + Z_n k_n \right|^2 S_{i,d}(10\,\mathrm{MHz}) + S_{v,buf}(2.44\,\mathrm{GHz}),
   \qquad N = 10 \log_{10} \frac{S_{out} / 50\,\Omega}{1\,\mathrm{mW}} \; \mathrm{dBm/Hz}

The quad's own switching noise is not in the estimate.

Each draw of the yield population takes a pre-trim offset, a set of trim bits (a common gain
and each bit's own spread), a half cell and a direct coupling from the simulated spreads. A
seven-bit search at even codes with the half cell moved to branch b, as the logic runs it,
finds the code; the stored code is the direct search's code plus the swapped one's. The
model takes the sense and comparator offsets as cancelled by the swap, so the two searches
find one code and the residual lies within one LSB either side until the offset passes the
trim's reach. The yield is the share of draws whose LO leakage meets the specification's
-45 dBm. The drift of the branch offset between the search (quad held off, sense holding the
branch nodes) and operation is not in the model.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run in the bench
   * - ``gm3`` to ``gm0``
     - AC of the transmit path at 10 MHz, each step, quad static with one pair on:
       ``|i(a) - i(b)|`` per volt of IF source
   * - ``sid``
     - ``.noise`` of the same run at the highest step, output the differential branch current
   * - ``zp``, ``zn``, ``sout``
     - AC of the combiner and buffer alone into 50 ohm at 2.44 GHz, driven by a current into
       one side at a time where the quad's drains meet the combiner, and ``.noise`` of the same
   * - ``kp``, ``kn``
     - transient of the path with the LO running and a 10 MHz differential current put in at
       the branch nodes (the level of a -30 dBm source): sideband of the current at each of
       the quad's output meters over the IF current at its input meters, window 40 to 140 ns
   * - ``buffer_factor``
     - transient of the combiner and buffer alone, driven at each side with the quad's
       currents at both sidebands, f_LO and 2 f_LO from the ``kp``, ``kn`` run: upper sideband
       at RFOUT over the AC figure
   * - ``klo``, ``vd``
     - two transients of the same path with no IF and a 20 uA branch offset of either sign:
       the LO's change over the offset's change, and the LO at zero offset
   * - ``vd_sigma``
     - 16 mismatch copies of the quad, LO bias, combiner and buffer fed by equal currents:
       spread of their LO at RFOUT
   * - ``offset_mean``, ``offset_sigma``
     - operating point of the path at mid-scale code, LO off, in 24 mismatch samples (the
       kit's mismatch with seeds 1 to 24, as ``signoff`` draws its samples)
   * - ``w0`` to ``w7``, ``half``
     - operating points at each trim bit alone and with the half cell moved, no mismatch
   * - ``trim_gain_sigma``, ``w0_sigma`` to ``w7_sigma``, ``half_sigma``
     - the same in the 24 mismatch samples: spread of the common gain, and of each bit about it

No bench's results are read: the model bench runs each of these itself.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Unit
   * - ``model.cg_db``
     - the model's conversion gain at the highest step
     - dB
   * - ``model.transistor_cg_db``
     - the whole path on transistors at the highest step, as the gain bench measures it
     - dB
   * - ``model.cg_error_db``
     - magnitude of the two's difference (row ``model_agreement``)
     - dB
   * - ``model.step_db``, ``model.step_error_db``
     - each adjacent step, highest first, and its difference from 3.0 dB
     - dB
   * - ``model.leak_mv_per_mv``, ``model.leak_1mv_dbm``
     - LO at RFOUT per mV of residual at the IF input, and the LO of 1 mV alone
     - mV/mV, dBm
   * - ``model.direct_dbm``
     - the direct LO coupling with no branch offset
     - dBm
   * - ``model.noise_dbm_hz``
     - the output noise floor at 2.44 GHz, an estimate from ``.noise``
     - dBm/Hz
   * - ``model.yield_pct``, ``model.population``, ``model.seed``
     - calibrated-leakage yield at -45 dBm over the population
     - %, count
   * - ``model.residual_worst_mv``, ``model.leak_worst_dbm``
     - worst residual and LO leakage of the population
     - mV, dBm

Results
-------

Single runs of the model bench with ``signoff sim signoff/dobgain.toml model --corner C
--samples 0`` on revision f68c7e5: the V-to-I stage and the quad from their extraction
(``make merged``), every other block from its schematic. The model's figures are model; the
``transistor`` column is the whole path on transistors (extracted core), the same deck as the
gain bench at the highest step. Each run took 8.1 to 8.5 minutes on one core, the bench
itself 484 to 512 s of it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - conversion gain, highest step (model)
     - +0.225 dB
     - -4.135 dB
     - -2.179 dB
   * - conversion gain, highest step (transistors)
     - +0.160 dB
     - -4.294 dB
     - -2.097 dB
   * - ``cg_error_db`` (row ``model_agreement``, at most 0.5 dB)
     - 0.065 dB
     - 0.159 dB
     - 0.082 dB
   * - steps, highest first (model)
     - 2.939, 2.974, 2.964 dB
     - 2.949, 2.978, 2.966 dB
     - 2.870, 2.925, 2.931 dB
   * - worst step error (model)
     - -0.061 dB
     - -0.051 dB
     - -0.130 dB
   * - switching factor :math:`K_q`, :math:`Z_T`, :math:`B`
     - 0.802, 288.8 ohm, -0.18 dB
     - 0.672, 227.3 ohm, +0.59 dB
     - 1.024, 161.2 ohm, -0.80 dB
   * - LO at RFOUT per mV of residual at the IF input
     - 1.03 mV/mV
     - 0.63 mV/mV
     - 0.76 mV/mV
   * - direct LO coupling, no branch offset
     - -61.2 dBm
     - -62.4 dBm
     - -62.3 dBm
   * - noise floor at 2.44 GHz (estimate from ``.noise``)
     - -137.9 dBm/Hz
     - -142.7 dBm/Hz
     - -139.7 dBm/Hz
   * - pre-trim offset sigma at the IF input (24 samples)
     - 11.8 mV
     - 11.7 mV
     - 12.0 mV
   * - leakage yield at -45 dBm, 10,000 draws, seed 1
     - 99.93 %
     - 99.29 %
     - 100.00 %
   * - worst residual, worst LO leakage of the draws
     - 10.2 mV, -29.4 dBm
     - 21.4 mV, -27.5 dBm
     - 0.54 mV, -53.6 dBm

The specification's yield is the one at 1.62 V, ss_cold. Every draw that misses -45 dBm
there has a pre-trim offset above the trim's reach (34.8 mV up, 35.1 mV down at ss_cold):
71 of 10,000 draws, offsets of 36.0 to 54.9 mV, all stored at code 0. The sample mean of the
pre-trim offset is +8.8 mV at ss_cold, so the upper tail runs out first. The whole-circuit
calibration runs of the cal bench (20 samples) are too few to show a 0.7 % tail.

Record
------

``make model-record`` runs the bench at ss_cold and draws the population again from its
parameter file with 100,000 draws, seed 1 (revision f68c7e5, 8 min 47 s on one core, model
from the extracted core's block runs): leakage yield at -45 dBm 99.269 %, worst residual
25.2 mV at the IF input, worst LO leakage -25.8 dBm. The misses are the draws whose pre-trim
offset lies beyond the trim's reach, as above.

Fault
-----

The planted fault ``tests/faults/outbuf_coupling_cap.patch`` enters the buffer's output
coupling capacitor 5 um a side instead of 50. One run of the model bench on a patched copy
(revision f68c7e5, tt) gave ``model.cg_db`` = -19.24 dB against +0.23 dB unpatched, past the
project row ``model_conversion_gain`` (at least -8 dB); the transistors gave -19.31 dB, so
the model still agreed within 0.07 dB. The row and the fault entry are in
``signoff/dobgain.toml``; the whole ``signoff run`` of the fault has not been made here.
