Measurements
============

The figures of the top, gain, ifbw, comp and twotone testbenches are computed from
waveforms that each ngspice deck writes with ``wrdata``. The deck saves only the node it
measures, and ``benches/post.py`` reads the file from the run folder and prints the
figures as ``name = value`` lines. The measurement functions are in
``dobgain/measure.py`` and the file reader is in ``dobgain/wrdata.py``. Both use numpy
alone.

A measurement that cannot be made never prints a value. A missing or garbled file, a
window that the data does not cover or a response that never falls 3 dB raises an
exception, and the post script then exits with status 1 and a message on standard error.

Waveform files
--------------

Every testbench writes its files with these settings in its ``.control`` section::

   set num_threads=1
   set wr_singlescale
   set wr_vecnames
   set numdgt=12
   save v(rfout)
   tran 10p 535n 10n 10p
   wrdata rfout.txt v(rfout)

The first line of the file holds the scale name (``time`` or ``frequency``) and the vector
name. Each following line holds one point. An AC vector is complex, so its name appears
twice in the header and each line holds the frequency, the real part and the imaginary
part::

    time                v(rfout)
    1.000280000000e-08 -1.096556284792e-02

    frequency           idiff               idiff
    1.000000000000e+06  9.960676824072e-04 -6.258477827057e-05

The reader enforces the following rules:

- A file holds exactly one vector. A transient file holds a real vector against ``time``
  and an AC file holds a complex vector against ``frequency``.
- The vector name must contain no space, because the header is split at white space.
  Name a difference with ``let`` (for example ``let idiff = i(va) - i(vb)``).
- The scale must increase strictly. Two source breakpoints close together (a steep PWL
  edge, for example) give steps under a femtosecond, which the default of eight digits
  prints as one time from about 1 us on, so ``numdgt=12`` is required.
- Every value must be a finite number, and every line must have as many columns as
  the header.

Tone power
----------

The tone power is measured in a coherent window that starts at :math:`t_0` and lasts
:math:`T = N / f_{IF}`, where :math:`N` is a whole number of IF periods. At
:math:`f_{IF}` = 10 MHz and :math:`f_{LO}` = 2.43 GHz, a window of 100 ns holds 243 LO
periods and 244 periods of the upper sideband, so every tone of the mixer falls on a
whole DFT bin and no window function is needed.

The simulator's time steps are not uniform. The waveform is therefore resampled by
linear interpolation at :math:`M` uniform instants, with 32 points per period of the
highest frequency measured:

.. math::

   M = 32 \lceil f_{max} T \rceil, \qquad t_n = t_0 + n T / M

The peak amplitude and the power into the load :math:`R` (50 ohm) of a tone at bin
:math:`k = f T` are

.. math::

   A = \frac{2}{M} \left| \sum_{n=0}^{M-1} v(t_n) \, e^{-j 2 \pi k n / M} \right|,
   \qquad P = \frac{A^2}{2 R}, \qquad P_{dBm} = 10 \log_{10} \frac{P}{1\,\mathrm{mW}}

Linear interpolation over a simulator step :math:`h` scales a tone by about
:math:`1 - (\pi f h)^2 / 3`. A step of 10 ps reads the 2.44 GHz sideband 0.017 dB low,
and a step longer than 1/20 of the period of the highest tone (20 ps at 2.45 GHz) is
refused. Steps that vary irregularly between 4 ps and 12 ps leave a floor near -95 dBc
at the other bins, which is far below any product that dobgain measures. A signal with
tones far above the highest frequency measured (an IF tone read from a mixer output,
for example) must be resampled for those tones too, which ``tone_power`` does when you
pass their frequency as ``content``.

The measurement fails if the data does not cover the window, if a frequency is not a
whole number of bins, or if the amplitude is exactly zero.

Conversion gain
---------------

The conversion gain is the power of the upper sideband at :math:`f_{LO} + f_{IF}` into
50 ohm over the available power of the IF source. A source with an open-circuit peak
amplitude :math:`V_s` and a resistance :math:`R_s` has an available power

.. math::

   P_{avail} = \frac{V_s^2}{8 R_s}, \qquad G_{dB} = P_{USB,dBm} - P_{avail,dBm}

With a 50 ohm source and a 50 ohm load this is :math:`G = 4 (A / V_s)^2`. You give
:math:`P_{avail}` to the post script in dBm with ``--pin-dbm``. For a 100 mV source
behind 50 ohm it is -16.02 dBm.

The four gain steps give three adjacent differences, highest step first:
:math:`G_3 - G_2`, :math:`G_2 - G_1` and :math:`G_1 - G_0`, where step 3 is the highest
gain (G1:G0 = 11). Where one step must stand for all, ``worst_step`` returns the
difference furthest from 3.0 dB in either direction.

IF bandwidth
------------

The bandwidth is read from an AC sweep of the differential branch current with the quad
static. The magnitude in dB is interpolated against log frequency at the reference
frequency (10 MHz). The bandwidth is the first frequency above the reference at which
the magnitude has fallen 3.0103 dB (half power) below that reference level, again
interpolated in dB against log frequency. A fall below the reference frequency, such as
the corner of the input coupling, is ignored. The measurement fails if the reference
lies outside the sweep or if the response never falls, so the sweep must reach well
past the expected corner.

The spread across the four steps is

.. math::

   S = 100 \, \frac{B_{max} - B_{min}}{B_{min}} \; \%

Compression
-----------

Compression is measured at a target output power :math:`P_t` (-18 dBm) from several runs
at the highest step with different IF levels. Each run gives a gain
:math:`G_i = P_{out,i} - P_{in,i}`. The levels are sorted by input power, the output
power must rise with the input, and the gain at :math:`P_t` is interpolated linearly
against output power. The small-signal gain :math:`G_{ss}` is the gain of the run with
the lowest input level, so

.. math::

   C = G_{ss} - G(P_t)

A positive value is compression and a negative value is expansion. The measurement
fails if :math:`P_t` lies outside the range of the measured output powers, so one run
must land above -18 dBm. The post script also prints the open-circuit peak amplitude of
the IF source at the target, :math:`V_s = \sqrt{8 R_s P_{in}}` with
:math:`P_{in} = P_t - G(P_t)`, for information.

Third-order intercept
---------------------

Two IF tones at :math:`f_1` = 10 MHz and :math:`f_2` = 15 MHz give upper sidebands at
:math:`f_{LO} + f_1` and :math:`f_{LO} + f_2`, and third-order products at
:math:`f_{LO} + 2 f_1 - f_2` and :math:`f_{LO} + 2 f_2 - f_1`. The intercept is taken
from the weaker fundamental and the stronger product:

.. math::

   OIP3 = P_{fund} + \frac{P_{fund} - P_{IM3}}{2}

The 5 MHz spacing of these tones needs a window of a whole number of 200 ns periods, so
``--periods`` must be even for the two-tone run.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - File
     - Computed as
     - Unit
   * - ``top.gain_db``
     - ``rfout.txt``
     - :math:`P(f_{LO} + f_{IF})` minus ``--pin-dbm``
     - dB
   * - ``top.lo_ft_dbm``
     - ``rfout.txt``
     - :math:`P(f_{LO})`
     - dBm
   * - ``gain.gain_max_db``
     - ``rfout_g3.txt``
     - :math:`P(f_{LO} + f_{IF})` minus ``--pin-dbm``
     - dB
   * - ``gain.step_db`` (3 values)
     - ``rfout_g0.txt`` to ``rfout_g3.txt``
     - :math:`G_3 - G_2`, :math:`G_2 - G_1`, :math:`G_1 - G_0`
     - dB
   * - ``ifbw.bw_mhz`` (4 values)
     - ``ifbw_g0.txt`` to ``ifbw_g3.txt``
     - -3.0103 dB point above 10 MHz, step 3 first
     - MHz
   * - ``ifbw.spread_pct``
     - ``ifbw_g0.txt`` to ``ifbw_g3.txt``
     - :math:`100 (B_{max} - B_{min}) / B_{min}`
     - percent
   * - ``comp.compression_db``
     - ``comp_0.txt``, ``comp_1.txt``, ...
     - :math:`G_{ss} - G(-18\,\mathrm{dBm})`
     - dB
   * - ``comp.if_peak_mv``
     - ``comp_0.txt``, ``comp_1.txt``, ...
     - IF source amplitude at -18 dBm output
     - mV
   * - ``twotone.oip3_dbm``
     - ``twotone.txt``
     - weaker fundamental, stronger product
     - dBm

Post script
-----------

The post script runs in the project root after each run of a testbench, with
``SIGNOFF_DIR`` set to the run folder. The testbench names it in its ``post`` key, for
example::

   python3 benches/post.py top --t0 400e-9 --periods 1 --pin-dbm -16.02
   python3 benches/post.py gain --t0 400e-9 --periods 1 --pin-dbm -16.02
   python3 benches/post.py ifbw
   python3 benches/post.py comp --t0 400e-9 --periods 1 --pin-dbm -40 -14 -12 -10
   python3 benches/post.py twotone --t0 400e-9 --periods 2

.. list-table::
   :header-rows: 1

   * - Option
     - Subcommands
     - Meaning
     - Default
   * - ``--t0``
     - top, gain, comp, twotone
     - window start (s)
     - required
   * - ``--periods``
     - top, gain, comp, twotone
     - window length in periods of ``--fif``
     - required
   * - ``--fif``
     - top, gain, comp, twotone
     - IF, or the first tone (Hz)
     - 10e6
   * - ``--flo``
     - top, gain, comp, twotone
     - LO (Hz)
     - 2.43e9
   * - ``--pin-dbm``
     - top, gain, comp
     - available IF power (dBm), one value per ``comp_K.txt`` for comp
     - required
   * - ``--fif2``
     - twotone
     - second tone (Hz)
     - 15e6
   * - ``--fref``
     - ifbw
     - reference frequency (Hz)
     - 10e6
   * - ``--target-dbm``
     - comp
     - output power of the compression point (dBm)
     - -18
   * - ``--source-ohm``
     - comp
     - IF source resistance for ``if_peak_mv`` (ohm)
     - 50

The window must lie inside the written data. A transient that starts writing at
``tstart`` gives its first point one step after ``tstart``, so you must set ``tstart``
at least one step before ``--t0`` and let the run go on past the end of the window. The
comp run ``comp_K.txt`` belongs to the K-th value of ``--pin-dbm``, and a file beyond the
last level is an error. The post script computes every figure before it prints any, so
a run that fails prints nothing but its message.

The tests in ``tests/test_measure.py``, ``tests/test_wrdata.py`` and
``tests/test_post.py`` check each function on a signal with a known answer, the
worst-case pickers in both orders, and missing or garbled files. One of them runs a
small RC deck (``tests/cases/wrdata_rc.sp``) through ngspice to check the file format
itself. Run them with ``python3 -m pytest`` from the project root.
