Calibration blocks
==================

Three blocks null the DC difference between the branch currents at start-up: the trim
DAC ``trimdac`` injects current into the branch nodes ``a`` and ``b``, the current sense
``sense`` compares the two branch currents while the quad is held off, and the StrongARM
comparator ``cmp`` turns the sense voltage into one decision a bit for the search
described in *Calibration logic*. Each is a leaf subcircuit in ``ip/``.

All digital inputs are rail to rail from kit buffer cells; each block makes its own
complements with kit inverters. The figures below are from the design benches
``trimdac``, ``trimdac_mm``, ``sense``, ``sense_mm``, ``cmp``, ``cmp_mm``, ``calchain``
and ``nodecap``, run on the schematic with ``signoff sim`` at tt (1.80 V, 27 C), ss_cold
(1.62 V, -20 C, res and cap high) and ff_hot (1.98 V, 85 C, res and cap low).

Trim DAC
--------

``.subckt trimdac t7 t6 t5 t4 t3 t2 t1 t0 half ib a b VDD VSS``

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``t7`` .. ``t0``
     - in
     - trim code, offset binary; bit k steers :math:`2^k` units to ``a`` when 1, to ``b``
       when 0
   * - ``half``
     - in
     - one more unit, to ``b`` when 1 (during a search), to ``a`` when 0
   * - ``ib``
     - bias
     - cascoded PMOS diode; the bias block sinks :math:`I_{ref}` = 24 uA from it
   * - ``a``, ``b``
     - out
     - current into the branch nodes, 96 uA in total
   * - ``VDD``, ``VSS``
     - supply
     -

The unit is :math:`I_u = I_{ref}/64` = 0.375 uA and

.. math::

   I_a - I_b = (2\,\mathrm{code} - 2\,\mathrm{half} - 254)\, I_u

so code 128 with ``half`` = 1 gives no difference and one LSB is :math:`2 I_u` =
0.75 uA. Dropping ``half`` at the end of the search moves the code by half a step of the
7-bit searches.

Each bit is one regular-VT PMOS of :math:`2^k` fingers of 3 um by 12 um, steered by a pair
of lvt PMOS switches. The switched currents meet at two shared lvt cascodes whose
gate is the reference node ``ib``: the threshold gap between the lvt cascode and the
regular-VT source leaves each source 0.4 to 0.6 V of VSD with no second bias node. The
reference diode is cascoded by a replica at the cascodes' mid-code current density, so the
ratio holds at the sources' VSD. The block has 31 MOS devices and 9 kit inverters; the
sources and the reference take 11,500 um2 of gate area.

Bench ``trimdac`` sweeps all 256 codes with ``a`` and ``b`` held by voltage sources at
0.75 V (operation), 1.0 V (calibration) and both mixed states, then steers code 255 to
one side and sweeps that node.

.. list-table:: Trim DAC, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - LSB (uA)
     - 0.7495
     - 0.7491
     - 0.7497
   * - :math:`I_a - I_b` at code 255 and code 0, ``half`` = 0 (uA)
     - +95.94, -95.19
     - +95.88, -95.13
     - +95.97, -95.21
   * - worst DNL, four bias states (LSB)
     - 0.0005
     - 0.040
     - -0.033
   * - worst INL (LSB)
     - 0.004
     - 0.029
     - 0.025
   * - :math:`I_a - I_b` at code 128, ``half`` = 1 (uA)
     - 0.0001
     - 0.017
     - -0.014
   * - largest change of a code, calibration to operation (LSB)
     - 0.012
     - 0.028
     - 0.007
   * - step as ``half`` rises (LSB)
     - -1.000
     - -0.994
     - -1.005
   * - change of 255 units on one side over 0.6 to 1.15 V (% of full scale)
     - 0.026
     - 0.108
     - 0.012
   * - highest node voltage within 0.2 %, 255 units (V)
     - 1.34
     - 1.19
     - 1.49
   * - ``ib`` voltage, the bias block's headroom (V)
     - 0.58
     - 0.33
     - 0.84

The DAC is monotonic at every corner with the nominal devices. The small DNL at ss_cold and
ff_hot comes from the kit's width term of the corner threshold shift (10 mV at ss and ff),
which it computes from the whole device width and not the finger width: each bit adds
about 0.006 LSB at the MSB step.

Matching limits the MSB step. With the kit's threshold coefficient of 5.86 mV um and
:math:`g_m/I_D` = 8.7 /V (tt) at the unit's operating point, the step from code 127 to 128
has

.. math::

   3\sigma_{DNL} = 3\, \frac{g_m}{I_D}\, \sigma_{V_T}\, \sqrt{\frac{255}{WL}}
   = 0.41\ \mathrm{LSB}\ (tt), \quad 0.45\ (ss\_cold), \quad 0.37\ (ff\_hot)

Bench ``trimdac_mm`` (30 mismatch samples, calibration state) gave
:math:`\sigma` = 0.128 LSB at tt and 0.138 LSB at ss_cold for that step, 0.38 and 0.41 LSB
at 3 sigma; the worst step of any sample was 0.26 LSB (tt) and 0.32 LSB (ss_cold).

Current sense
-------------

``.subckt sense a b hold swap eq sp sn VDD VSS``

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``a``, ``b``
     - in/out
     - branch nodes
   * - ``hold``
     - in
     - 1 connects the branch nodes to the mirror; 0 opens every switch
   * - ``swap``
     - in
     - 0: ``a`` to the diode side, ``b`` to the output; 1: the other way round
   * - ``eq``
     - in
     - 1 shorts ``sp`` to ``sn``
   * - ``sn``
     - out
     - gate and drain of the mirror diode
   * - ``sp``
     - out
     - mirror output, the high-gain node
   * - ``VDD``, ``VSS``
     - supply
     -

.. list-table::
   :header-rows: 1

   * - ``hold``
     - ``swap``
     - diode side (``sn``)
     - output side (``sp``)
   * - 0
     - x
     - open
     - open
   * - 1
     - 0
     - ``a``
     - ``b``
   * - 1
     - 1
     - ``b``
     - ``a``

The mirror is a pair of lvt PMOS, 600 um by 1.5 um, for the 550 uA that each branch takes
from it (600 uA less the DAC's 48 uA at mid-scale). Each connection is a transmission gate
of a regular-VT PMOS (100 um by 0.2 um) and an lvt NMOS (60 um by 0.15 um). When ``sp``
is above ``sn`` the output side gets more current than its branch sinks: with ``swap`` = 0
that means branch ``a`` sinks more than branch ``b``.

Bench ``sense`` holds the real DAC at code 128 with ``half`` = 1, two cascoded kit NMOS
sinks of about 580 uA on the branch nodes, and plants an extra sink on ``b``.

.. list-table:: Current sense, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``sn`` (V)
     - 1.111
     - 0.787
     - 1.450
   * - switch drop, ``sn`` to ``a`` (V)
     - 0.082
     - 0.046
     - 0.034
   * - transresistance, small signal (kohm)
     - 20.9
     - 19.8
     - 16.5
   * - time constant of ``sp`` (ns)
     - 12.3
     - 9.8
     - 19.8
   * - one LSB (0.75 uA), 50 ns after ``eq`` falls (mV)
     - 15.4
     - 14.8
     - 11.4
   * - ``eq`` release residue at 50 ns (mV)
     - -0.11
     - -0.31
     - -0.01
   * - systematic offset of the sense (uA)
     - 0.000
     - 0.000
     - 0.000
   * - mismatch offset, 1 sigma, estimate (uA)
     - 2.3
     - 2.6
     - 2.0
   * - leakage into ``a`` or ``b`` with ``hold`` = 0 (nA)
     - 0.001
     - 0.0002
     - 0.66

The sense offset is the part of the comparison that changes sign with ``swap``, and the
chopped search removes it to first order. The estimate above is
:math:`I\, (g_m/I_D)\, \sqrt{2}\, \sigma_{V_T}` with the kit's 10.9 mV um for lvt PMOS;
bench ``sense_mm`` (30 samples) gave 1.7 uA at tt and 2.0 uA at ss_cold. The leakage is the same on both nodes;
only its mismatch, tens of pA at ff_hot, reaches the LO feedthrough.

``sn`` follows the lvt threshold: it spans 0.79 V (ss_cold) to 1.45 V (ff_hot). The DAC's
compliance covers that range at code 128 (see the highest node voltage above, taken with 255
units on one side).

Comparator
----------

``.subckt cmp sp sn strobe q VDD VSS``

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``sp``, ``sn``
     - in
     - NMOS input pair, 0.8 to 1.45 V
   * - ``strobe``
     - in
     - 1 evaluates, 0 precharges
   * - ``q``
     - out
     - 1 when ``sp`` was above ``sn`` at the last strobe; held while precharged
   * - ``VDD``, ``VSS``
     - supply
     -

A StrongARM latch with an NMOS pair of 4 um by 0.3 um feeds two equal kit inverters and a
NOR set-reset latch (11 MOS devices, 2 inverters, 2 NOR gates). Bench ``cmp`` drives the
inputs through 15 kohm with 1 pF to ground each, at common modes of VDD - 0.85, VDD - 0.7
and VDD - 0.53 V, in 200 ns trials with a 50 ns strobe, and decides -1, +1, -1, +1 mV then
-0.2, +0.2, -0.2, +0.2 mV at each common mode.

.. list-table:: Comparator, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - wrong decisions, of 24
     - 0
     - 0
     - 0
   * - slowest 1 mV decision, strobe to ``q`` (ns)
     - 0.40
     - 1.69
     - 0.25
   * - kickback on one input, peak (mV)
     - 7.2
     - 4.7
     - 10.5
   * - kickback between the inputs, peak (mV)
     - 0.81
     - 0.55
     - 1.14

Bench ``cmp_mm`` ramps the input by 0.2 mV a trial: 30 samples at tt gave an offset of
5.2 mV at 1 sigma (the input pair alone accounts for 4.3 mV), 0.25 uA through the sense's
transresistance, which the swap also removes. The nominal trip point is within one 0.2 mV step of zero. The kickback is mostly
common mode and recovers with the 15 ns time constant of the inputs; between ``sp`` (high
impedance) and ``sn`` (the diode) it acts as an offset of the same sign in both ``swap``
states, which the chopped search cancels.

Simulate the comparator with a time step of 10 ps or less: at ff_hot the latch regenerates
in 0.2 ns, and a 50 ps step decided 1 mV trials the wrong way. A 5 ps step gave the same
decisions and delays as 10 ps.

The chain
---------

Bench ``calchain`` joins the three blocks: the DAC at code 128 with ``half`` = 1,
``hold`` = 1, kit NMOS sinks of 600 uA on ``a`` and of 600 uA + k x 0.75 uA on ``b``, and
four 600 ns trials (``eq`` released 50 ns before a 50 ns strobe).

.. list-table:: Chain, schematic; ``sp`` - ``sn`` at the strobe (mV) and decision
   :header-rows: 1

   * - Trial
     - expected ``q``
     - tt
     - ss_cold
     - ff_hot
   * - ``swap`` = 0, k = +1
     - 0
     - -15.4, 0
     - -14.7, 0
     - -11.3, 0
   * - ``swap`` = 0, k = -1
     - 1
     - +15.2, 1
     - +14.1, 1
     - +11.3, 1
   * - ``swap`` = 1, k = +1
     - 1
     - +15.2, 1
     - +14.8, 1
     - +10.9, 1
   * - ``swap`` = 1, k = -1
     - 0
     - -15.4, 0
     - -14.1, 0
     - -11.8, 0

Every decision follows the sign of k in both ``swap`` states at every corner.

Loading in operation
--------------------

With ``hold`` = 0 and the DAC at code 128, the DAC and the released sense together load
each branch node with 126 fF at 4.86 GHz, twice the LO frequency (bench ``nodecap``,
schematic; 136 fF at ss_cold, 117 fF at ff_hot). The load is the same on ``a`` and ``b``
to within 0.01 fF.

Mismatch samples
----------------

The mismatch runs draw one threshold shift a device from the kit's coefficients. Draws
of neighbouring seeds are correlated for some devices (the sense's diode device changed by
less than a tenth of its sigma over seeds 1 to 4), so a 30-sample sigma is less certain
than its count suggests. The tables quote the analytic estimate as the design figure and
the sampled one beside it.
