Calibration blocks
==================

Three blocks null the DC difference between the branch currents at start-up: the trim
DAC ``trimdac`` injects current into the branch nodes ``a`` and ``b``, the current sense
``sense`` compares the two branch currents while the quad is held off, and the StrongARM
comparator ``cmp`` turns the sense voltage into one decision a bit for the search
described in *Calibration logic*. Each is a leaf subcircuit in ``ip/``.

All digital inputs are rail to rail from kit buffer cells; each block makes its own
complements with kit inverters. The figures below are from the design benches
``trimdac``, ``trimdac_mm``, ``sense``, ``cmp``, ``cmp_mm`` and ``nodecap`` and from the
benches ``cal`` and ``offsets``, run on the schematic with ``signoff sim`` at tt (1.80 V,
27 C), ss_cold (1.62 V, -20 C, res and cap high) and ff_hot (1.98 V, 85 C, res and cap
low).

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
     - 1 connects the branch nodes to the mirror and holds them at the target (the
       logic's ``connect``); 0 leaves them to the quad
   * - ``swap``
     - in
     - 0: ``a`` to the diode side, ``b`` to the output; 1: the other way round
   * - ``eq``
     - in
     - with ``hold`` = 1, shorts ``sp`` to ``sn``; with ``hold`` = 0, samples the
       branch voltage for the target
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

The search must see the branch currents that flow in operation. Each branch current
moves with the voltage of its node (at tt by about 11 uA/V on ``a`` and 3 uA/V on ``b``),
so the sense holds both nodes at the voltage that the quad gives them with the LO
running. That voltage is not the static one. The quad rectifies the LO and raises its
common-source nodes by 0.17 to 0.22 V over the branch current range, and by 0.19 V at
the tt operating point; a search at the static voltage would leave 1.6 uA (2 LSB) at tt.

Four lvt common-gate devices, 360 um by 0.25 um, are the only path from the branch nodes
to an lvt pfet mirror of 1200 um by 0.75 um a side. ``swap`` selects which pair
conducts. Each branch has a two-stage amplifier that drives the gate of its selected
device until the branch node sits at the target ``ts``; the gate of the other device is
held at VSS, and so are all four in operation. Each amplifier reaches its gate through
an 8 um pfet, so the amplifier and not the switch holds the gate when the drain swings.
Two clamp devices, 45 um, share the gates of the output-side devices and feed ``sp``
from VDD when a large error pulls it towards the branch node. A 1 pF capacitor on
``sp`` and on ``sn`` slows the swing of ``sp`` after ``eq`` falls.

The target is made before the search. While the sense is disconnected and ``eq`` is
high, the node ``ts`` samples the mean of ``a`` and ``b``, the static voltage
:math:`V_s` that the quad gives them, on 365 um2 of capacitance; a second capacitor
from ``ts``, 428 um2, has its lower plate at VSS and a third, 90 um2, at VDD. When
``hold`` rises, the second is switched to ``nb``, the gate voltage of the amplifiers'
bias diode, and the third to VSS:

.. math::

   V_t = V_s + k_1 V_{nb} - k_2 V_{DD}, \qquad k_1 \approx 0.43, \quad k_2 \approx 0.091

The sample is taken whole, because mismatch moves the static voltage and the voltage with
the LO running alike. The lift stands for the rectification, which depends on the current
density in the quad and so changes from corner to corner. It assumes an LO of 0.4 V a
side from 50 ohm. The ratios were fitted to the static and the running branch voltage
that bench ``cal`` prints (``static_v`` and ``va_op_v``, schematic, no mismatch):

.. list-table:: Target against the branch voltage with the LO running, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - static voltage :math:`V_s` (V)
     - 0.7246
     - 0.5667
     - 0.9434
   * - branch voltage with the LO running (V)
     - 0.9047
     - 0.7620
     - 1.0968
   * - target (V)
     - 0.9008
     - 0.7640
     - 1.0988

The fit uses VDD as the proxy for the corner: from the fit, a crossing of supply and
process that the three corners do not contain (for example ss at 1.98 V) would move the
target by :math:`k_2` times the change of supply, up to about 30 mV, which no run has
checked yet. If the quad, its LO drive or the branch currents change, derive
:math:`k_1` and :math:`k_2` again from the same two figures.

Bench ``sense`` holds the real DAC at code 128 with ``half`` = 1, two cascoded kit NMOS
sinks of about 580 uA on the branch nodes, and a stand-in for the static quad at 0.62 V
until the sense takes the nodes. It then plants one LSB either way on ``b``, with ``eq``
released 100 ns before each strobe instant.

.. list-table:: Current sense, schematic, with the target ratios of 0.37 and 0.067 used before the present V-to-I stage
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - target from the 0.62 V stand-in (V)
     - 0.806
     - 0.759
     - 0.856
   * - node ``a`` less the target (mV)
     - -0.35
     - -1.72
     - -0.28
   * - ``sn`` (V)
     - 1.266
     - 0.922
     - 1.624
   * - ``sn`` above the branch node (V)
     - 0.460
     - 0.165
     - 0.769
   * - common-gate gate (V)
     - 1.486
     - 1.498
     - 1.466
   * - one LSB (0.75 uA) at the strobe instant (mV)
     - 4.02
     - 3.57
     - 3.39
   * - ``sp`` - ``sn`` with no planted difference (mV)
     - 0.00
     - 2.08
     - 0.06
   * - largest excursion of ``a``, ``b`` over the trials (mV)
     - 0.3, 1.4
     - 13.5, 13.9
     - 2.6, 4.5

The sense offset is the part of the comparison that changes sign with ``swap``, and the
chopped search removes it to first order. The mirror's mismatch gives about 2.4 uA at
1 sigma (the kit's 10.9 mV um for lvt pfets over 900 um2 a side). In operation the four
common-gate gates are at VSS and the amplifiers and their bias are off.

Servo loops and headroom in the calibration state
-------------------------------------------------

Design bench ``calstab`` (benches/design/design.toml) holds the whole circuit in the
calibration state: ``hold`` high, the quad off, the DAC at code 128 with ``half``, LO and
IF quiet. A short transient makes the target as the sense does (sample, then lift), and
the AC decks hold ``ts`` at it in DC only; with ``eq`` low, ``sp`` is held at ``sn`` in DC
only, as at a strobe near the final code. Each loop is cut with Middlebrook's double
injection: the servo at its amplifier's input on ``a`` or ``b`` (amplifier, 8 um gate
switch, common-gate device, branch node), and the V-to-I stage's two branch loops at
once at the op-amp's input on X.

.. list-table:: Least phase margin over both ``swap`` and ``eq`` states, schematic
   :header-rows: 1

   * - Loop
     - tt
     - ss_cold
     - ff_hot
   * - servo a (deg at MHz)
     - 79.5 at 29.9
     - 82.6 at 18.9
     - 72.7 at 35.5
   * - servo b (deg at MHz)
     - 79.7 at 29.9
     - 82.7 at 18.9
     - 73.0 at 35.5
   * - joint at X (deg at MHz)
     - 97.6 at 141
     - 96.3 at 100
     - 98.6 at 189
   * - servo loop gain at 1 kHz (dB)
     - 60.9
     - 51.3
     - 56.2

The least margin is on the side whose common-gate device drains into ``sp`` (with its
clamp), with ``eq`` low; the other states give 84 to 91 degrees. The bench's own target
holds the branch nodes at 0.827 V at tt (0.705 V at ss_cold, 1.012 V at ff_hot), below the
voltage that bench ``cal`` holds them at, because its sample is taken from a DC operating
point and not from the start-up transient.

Design bench ``calhead`` (benches/design/calreview.toml, which adds the crossing
corners) runs the search of bench ``cal`` up to DONE and reads VDS - Vdsat of every
conducting sense device and the distance of each servo output to the rails, over the 14
trials (the common-gate pair only in its own search). Both miss the plan's bars of 50 mV
and 200 mV (design note: Sense servo without room at the low supply):

.. list-table:: Sense headroom over the trials, schematic, no mismatch
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss, 1.62 V, 85 C
   * - output pfets ``XQA``, ``XQB`` (mV)
     - -6 to +6
     - -218 to -180
   * - tails ``XTA``, ``XTB`` (mV)
     - -52 to -49
     - 7 to 15
   * - input devices on ``ts`` (mV)
     - 118 to 138
     - -5 to 22
   * - common-gate device on ``sp``, swapped (mV)
     - 30
     - -14
   * - mirror, ``XMD`` and ``XMO`` (mV)
     - 400 to 590
     - above 100
   * - servo outputs ``oa``, ``ob`` to VDD (mV)
     - 184, 197
     - 88, 119

The sense's own offset takes part of the trim's reach: each 7-bit search ends on the
branch offset plus the part that changes sign with ``swap`` (mirror and comparator), so
the direct search's trial code is c1 + c2 + (c1 - c2) and the swapped one
c1 + c2 - (c1 - c2). Over the 20 samples of bench ``cal`` at ss_cold above, c1 - c2
spans -8 to +7 LSB (4.4 LSB rms, about 0.28 mV an LSB, so 2.2 mV at most), against the
2.4 uA (mirror) and 1.3 uA (comparator) that the matching estimates give at 1 sigma. The
largest trial code was 228 (sample 7, 27.7 mV before the search) of the 254 that a search
reaches. The amplifiers' own offsets move the branch nodes only, which changes the branch
currents by less than 1 uA/V.

Bench ``cal`` at the crossing corners (benches/design/calreview.toml adds ss at 1.98 V,
-20 C and 85 C to the crossings; schematic, no mismatch):

.. list-table:: Target against the branch voltage with the LO running, crossings, schematic
   :header-rows: 1

   * - Figure
     - ss, 1.98 V, -20 C
     - ss, 1.98 V, 85 C
     - ss, 1.62 V, 85 C
   * - target less the running voltage (mV)
     - -16.8
     - +2.0
     - +20.4
   * - shift a, b while the sense integrates (mV)
     - 19.0, 18.4
     - 8.1, 5.3
     - 16.4, 25.3
   * - first strobe less last (LSB)
     - 2.26
     - 0.001
     - 0.004
   * - residual (mV)
     - 2.47
     - 0.21
     - 0.026

At ss 1.98 V -20 C the search misses the residual row and at ss 1.62 V 85 C the hold row
(design note: Search off at ss, 1.98 V, -20 C). The other crossings have no run yet.

The residual at ss 1.98 V -20 C is not the sense's: the bias block's vref loop has 21.97 deg
of phase margin there (bench ``stab``, schematic) and rings at about 16 MHz, so X moves by
9.34 mV and the branch difference by 23.2 uA peak to peak while the sense holds the nodes,
before any trial (design bench ``calripple``, schematic; 0.022 mV and 0.098 uA at ss_cold).
The ringing was the constant-gm core's start-up left on at 1.98 V and -20 C (design note:
vref loop ringing at ss, 1.98 V, -20 C). With XSU2 at 8 um, on the extracted core: pm_vref
65.3 deg, X 0.013 mV and the branch difference 0.075 uA peak to peak while the sense holds
the nodes, and ``cal`` at ss 1.98 V -20 C ends with a residual of 0.058 mV, shifts of
14.5 and 14.6 mV on a and b, 0.0095 LSB from first strobe to last, and the target 13.2 mV
below the running voltage.

Over the six corners the LO rise of the branch nodes (running less static voltage, bench
``cal``) follows process and temperature and hardly VDD:

.. list-table:: LO rise of the branch nodes, bench ``cal``, schematic, no mismatch
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss, 1.98 V, -20 C
     - ss, 1.62 V, 85 C
     - ss, 1.98 V, 85 C
   * - static voltage (V)
     - 0.7246
     - 0.5667
     - 0.9434
     - 0.6277
     - 0.6293
     - 0.7576
   * - rise (V)
     - 0.1801
     - 0.1953
     - 0.1534
     - 0.1917
     - 0.1654
     - 0.1653

A lift made of nb and VDD, as now, fits these to about +-9 mV at best; one made of nb and
vlob (0.42 nb - 0.074 vlob, least squares) to 2.9 mV, but vlob is not a port of the sense.

Quad hold
---------

``lobias`` couples the LO to the quad gates through 1 pF and biases them from vlob through
20 kohm. During the search ``hold`` cuts each quad gate from its coupling capacitor with a
24 um pfet and pulls it to VSS. The capacitors stay at vlob, so on release only the quad
gate is charged, and vlob is not loaded while held. Each pfet sits in its own well, tied
to the capacitor side: with the well on VDD its junctions opened on the LO peaks above
VDD and raised the gate bias by 15 mV at ss_cold (see the design failures).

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
5.2 mV at 1 sigma (the input pair alone accounts for 4.3 mV), about 1.3 uA through the
sense's transresistance of about 4 kohm, which the swap also removes. The nominal trip point is within one 0.2 mV step of zero. The kickback is mostly
common mode and recovers with the 15 ns time constant of the inputs; between ``sp`` (high
impedance) and ``sn`` (the diode) it acts as an offset of the same sign in both ``swap``
states, which the chopped search cancels.

Simulate the comparator with a time step of 10 ps or less: at ff_hot the latch regenerates
in 0.2 ns, and a 50 ps step decided 1 mV trials the wrong way. A 5 ps step gave the same
decisions and delays as 10 ps.

The search on the whole circuit
-------------------------------

Bench ``cal`` runs the whole circuit from a supply ramp, with the logic in ``d_cosim``,
and starts the LO 9 ns after DONE. It meters the branch, trim and quad currents with 0 V
sources in a netlist of its own (``benches/metered.inc``), so no probe sits inside a
drawn block. It reads the residual over the 243 LO periods from 50 ns after DONE and
refers it to the IF input through the 10 MHz transconductance of the same run. It also
prints each search's final code, the distance of each branch node from its voltage in
operation (``shift_a_mv``, ``shift_b_mv``: from the release of ``eq`` to the end of each
strobe; ``trial_a_mv``, ``trial_b_mv``: over the whole trial, with the trim step and
``eq``), and the differential branch current over the 50 ns before the first strobe,
less the same over the last one, in uA and in LSB of the same run.

Every search took 51 clocks from ``hold`` to the code. Over 20 mismatch samples at ss_cold
the residual was at most 0.29 mV, against the specification's 2 mV, and no branch node
left its voltage in operation by more than 16.5 mV while the sense integrated (bench
``cal``, schematic; the offset before the search is read with the quad static):

.. list-table:: Bench ``cal``, schematic, ss_cold, 20 mismatch samples
   :header-rows: 1

   * - sample
     - offset before (mV)
     - :math:`c_1`
     - :math:`c_2`
     - code
     - shift a, b (mV)
     - first strobe less last (uA)
     - residual (mV)
   * - 1
     - 10.91
     - 44
     - 41
     - 85
     - 6.3, 7.9
     - -0.004
     - 0.129
   * - 2
     - 16.78
     - 30
     - 37
     - 67
     - 7.3, 6.1
     - -0.016
     - 0.247
   * - 3
     - 1.39
     - 58
     - 63
     - 121
     - 5.3, 12.7
     - -0.012
     - 0.047
   * - 4
     - 4.68
     - 54
     - 55
     - 109
     - 12.1, 4.8
     - -0.007
     - 0.035
   * - 5
     - 11.52
     - 38
     - 44
     - 82
     - 4.5, 3.1
     - -0.005
     - 0.087
   * - 6
     - 13.09
     - 40
     - 41
     - 81
     - 3.0, 5.7
     - -0.005
     - 0.016
   * - 7
     - 27.71
     - 109
     - 114
     - 223
     - 7.8, 12.0
     - -0.000
     - 0.013
   * - 8
     - 21.84
     - 20
     - 24
     - 44
     - 4.6, 12.9
     - -0.010
     - 0.177
   * - 9
     - 10.39
     - 46
     - 41
     - 87
     - 7.9, 10.3
     - -0.004
     - 0.230
   * - 10
     - 7.51
     - 45
     - 53
     - 98
     - 6.3, 8.2
     - -0.000
     - 0.271
   * - 11
     - 16.41
     - 38
     - 33
     - 71
     - 5.8, 8.7
     - -0.015
     - 0.159
   * - 12
     - 7.70
     - 52
     - 45
     - 97
     - 3.7, 14.0
     - -0.002
     - 0.079
   * - 13
     - 20.14
     - 29
     - 26
     - 55
     - 6.2, 11.9
     - -0.015
     - 0.143
   * - 14
     - 3.31
     - 59
     - 56
     - 115
     - 8.8, 6.7
     - -0.003
     - 0.144
   * - 15
     - 15.71
     - 34
     - 34
     - 68
     - 3.5, 8.4
     - -0.004
     - 0.005
   * - 16
     - 24.38
     - 17
     - 22
     - 39
     - 7.2, 16.0
     - -0.005
     - 0.142
   * - 17
     - 14.92
     - 35
     - 35
     - 70
     - 5.2, 6.9
     - -0.008
     - 0.131
   * - 18
     - 14.44
     - 35
     - 39
     - 74
     - 3.2, 16.5
     - -0.007
     - 0.288
   * - 19
     - 15.01
     - 32
     - 36
     - 68
     - 8.0, 7.2
     - +0.000
     - 0.150
   * - 20
     - 1.01
     - 67
     - 64
     - 131
     - 4.8, 5.9
     - -0.002
     - 0.037

Bench ``offsets`` runs the search alone at ss_cold, with no LO, and plants an offset
through a kit resistor from VDD into ``a`` or ``b``. It reads the residual while the sense
still holds the branch nodes, from the branch, trim and planted currents, in LSB of the
same run (0.579 uA at ss_cold).

.. list-table:: Planted offsets, schematic, ss_cold, no mismatch, before the present V-to-I stage and the 120-clock wait
   :header-rows: 1

   * - planted (uS)
     - offset before the search (LSB)
     - :math:`c_1`
     - :math:`c_2`
     - code
     - residual (LSB)
   * - 79.2
     - -116.1
     - 5
     - 6
     - 11
     - +0.05
   * - 60.6
     - -94.3
     - 16
     - 16
     - 32
     - +0.79
   * - 41.9
     - -71.6
     - 28
     - 28
     - 56
     - -0.54
   * - 23.3
     - -48.3
     - 39
     - 39
     - 78
     - +0.82
   * - 4.66
     - -24.0
     - 51
     - 52
     - 103
     - +0.08
   * - -14.3
     - +1.1
     - 64
     - 64
     - 128
     - +0.09
   * - -33.4
     - +25.6
     - 76
     - 76
     - 152
     - +0.47
   * - -52.4
     - +49.0
     - 88
     - 88
     - 176
     - -0.16
   * - -71.5
     - +71.7
     - 99
     - 99
     - 198
     - +0.51
   * - -90.5
     - +93.5
     - 110
     - 110
     - 220
     - +0.28
   * - -109.6
     - +114.7
     - 121
     - 121
     - 242
     - -0.60

Every residual is within the 1 LSB that the chopped search resolves, from 116 LSB below
mid-scale to 115 LSB above it, 11 and 12 LSB inside the ends of the trim. With no
mismatch the sense has no offset, both searches end on the same code and their sum is
even, so the residual spans up to 1 LSB and not the 0.5 LSB of the plan's budget; a
sample with a sense offset of an odd number of LSB reaches the odd codes.


Loading in operation
--------------------

With ``hold`` = 0 and the DAC at code 128, the DAC and the released sense together load
each branch node with 344 fF at 4.86 GHz, twice the LO frequency (bench ``nodecap``,
schematic; 363 fF at ss_cold, 329 fF at ff_hot). The four common-gate devices of the
sense account for about 220 fF of it. The load is the same on ``a`` and ``b`` to within
0.01 fF, and it sits beside the quad's 1 pF on each node.

Mismatch samples
----------------

The mismatch runs draw one threshold shift a device from the kit's coefficients. Draws
of neighbouring seeds are correlated for some devices (the sense's diode device changed by
less than a tenth of its sigma over seeds 1 to 4), so a 30-sample sigma is less certain
than its count suggests. The tables quote the analytic estimate as the design figure and
the sampled one beside it.
