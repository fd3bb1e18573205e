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

   v_{out} = v_s \, g_{m,k} \, \left| Z_p k_p + Z_n k_n \right|, \qquad
   G_k = 4 \left( \frac{v_{out}}{v_s} \right)^2
       = 20 \log_{10} \left( 2 \, g_{m,k} \left| Z_p k_p + Z_n k_n \right| \right) \; \mathrm{dB}

where :math:`g_{m,k}` is the differential branch current per volt of source at step
:math:`k`, :math:`k_p` and :math:`k_n` are the quad's sideband currents into the combiner's
``outp`` and ``outn`` sides per ampere of IF branch current (phasors), :math:`Z_p` and
:math:`Z_n` are the transimpedances from each side to RFOUT, and :math:`G_k` is the sideband
power into 50 ohm over the available IF power, as the specification defines conversion gain.
The combiner is not symmetric (its two coils differ, and the buffer reads one side), so the
two sides are kept apart: a common-mode sideband current reaches RFOUT too. The bench also
prints the quad's switching factor :math:`K_q = |k_p - k_n|` and
:math:`Z_T = |Z_p k_p + Z_n k_n| / K_q`. The steps are :math:`G_3 - G_2`, :math:`G_2 - G_1`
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

   S_{out} = \left| Z_p k_p + Z_n k_n \right|^2 S_{i,d}(10\,\mathrm{MHz}) + S_{v,buf}(2.44\,\mathrm{GHz}),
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
