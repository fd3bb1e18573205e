Calibration logic
=================

The module ``sar`` (``rtl/sar.sv``) runs the start-up searches of the trim codes that null
the carrier leakage, one code for each gain step, and stores them. It drives the trim DAC,
the half-LSB cell, the quad hold, the connection and swap of the sense, the equaliser of
the sense node, the comparator strobe and the gain step of the ladder, and it reads one
comparator decision a bit. After the searches it selects the stored code of the step that
the G1:G0 pins ask for. On transistors it runs inside ngspice through ``d_cosim``
(``ip/logic.sp``), behind kit standard cells.

Sequence
--------

1. EN low or READY low resets the logic asynchronously: ``trim`` = 128 (mid-scale, no
   differential current), ``gsel`` = 3 and every other output low. READY comes from the
   bias block and rises once VDD passes the detector threshold, so with EN tied high the
   supply must follow the datasheet's power-up rule. The release of the reset passes
   through two flip-flops on ``clk``, so a slow EN or READY edge is safe.
2. The logic waits 120 clocks with ``done`` low and ``gsel`` = 3. The analog side uses
   the low ``done`` to short its slow bias filters. ``eq`` is high for the first 58 of
   these clocks: with the sense disconnected it samples the static branch voltage, from
   which the sense makes its target (see *Calibration blocks*).
3. ``eq`` falls one clock before ``connect`` rises, so the sample is taken before the
   sense acts on the branch nodes. ``connect`` rises 60 clocks before ``hold``: the sense
   moves the branch nodes to the target while the quad still conducts, so no node is
   left without a source when the quad is switched off, and the V-to-I stage settles at
   the new node voltage before the first strobe.
4. The logic then searches one code for each gain step :math:`k` = 3, 2, 1, 0 in turn,
   with ``gsel`` = :math:`k` driving the ladder's decoder. For :math:`k` < 3 a gap of
   24 clocks comes first, with ``hold`` and ``connect`` high, ``trim`` = 128 and
   ``half`` and ``swap`` low, so the branch currents settle to the new ladder DC.
   ``hold`` rises with ``half`` of step 3 and stays high to the end of step 0.
5. Each search: ``half`` rises and the sense node settles for 4 clocks with ``trim`` at
   128.
6. A 7-bit search gives the direct code :math:`c_1` with ``swap`` low. During a search
   the DAC sees ``trim`` = :math:`2c`, where :math:`c` is the 7-bit trial code, first
   64 (``trim`` = 128). A bit is kept when ``cmp`` is 1.
7. ``swap`` rises, ``trim`` returns to 128 and the node settles for 4 clocks.
8. A second 7-bit search gives :math:`c_2` with ``swap`` high. The decision is inverted:
   a bit is kept when ``cmp`` is 0.
9. One clock later the logic stores :math:`c_1 + c_2` as the code of step :math:`k`, and
   ``half`` and ``swap`` fall. ``half`` is high for exactly 51 clocks in each search.
10. After step 0 ``hold`` falls, ``gsel`` takes the step that the G1:G0 pins select and
    ``trim`` its stored code. The quad gates are biased again while the sense still
    holds the branch nodes.
11. Four clocks later ``connect`` falls and ``done`` rises. The branch nodes are then at
    the voltage that the quad gives them with the LO running, so you can start the LO
    and the IF on ``done``.
12. After ``done`` the G1:G0 pins pass a two-flop synchroniser. When the synchronised
    value has been the same on two consecutive clocks and differs from ``gsel``,
    ``gsel`` and ``trim`` change together on one clock edge to that step and its stored
    code. Two pin bits that change a clock apart therefore never select a third step.
    No search runs after ``done``; the codes stay until EN or READY falls.

Taking EN or READY low and high again without a supply ramp starts the sequence again
from step 1, and the wait is counted again from the release of the reset. Keep the LO and
the IF off while ``done`` is low: the sense samples the static branch voltage during the
wait, and a running LO would lift it.

Each bit takes three clocks:

.. list-table::
   :header-rows: 1

   * - Clock of the bit
     - Outputs
     - Purpose
   * - 1
     - trial bit set in ``trim``, ``eq`` = 1
     - the DAC moves, the high-gain node is equalised
   * - 2
     - ``eq`` = 0
     - the node settles
   * - 3
     - ``strobe`` = 1
     - the comparator decides; ``cmp`` is sampled at the edge that ends this clock

Result and offset
-----------------

With the sense direct, the comparator sees the branch error :math:`d` plus its own offset
:math:`e`; with the sense swapped it sees :math:`-d + e`. The direct search settles at
:math:`d \approx -e` and the swapped one at :math:`d \approx +e`, so the sum
:math:`c_1 + c_2` cancels :math:`e`. Each search resolves 2 LSB of the 8-bit code, and a
SAR that keeps a bit on "go up" rounds down: without correction :math:`c_1 + c_2` lies
between 2 LSB and 0 LSB below the target. The half-LSB cell removes that bias. It must
act as half a 7-bit step, one LSB of the 8-bit code, in the direction of a lower code,
and only while ``half`` is high. The result then lies within 1 LSB of the target:

.. list-table::
   :header-rows: 1

   * - Comparator offset
     - Half cell
     - Error of :math:`c_1 + c_2`, 200 targets
   * - -6 to +6 LSB
     - on
     - mean +0.05 LSB, worst 0.94 LSB
   * - -6 to +6 LSB
     - off
     - mean -1.01 LSB, worst 1.84 LSB

Within about the offset of either end of the range, one search saturates at 0 or 127
and the sum no longer cancels the offset.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - clock, 20 MHz, rising edges
   * - ``en``
     - in
     - asynchronous reset when low, active high
   * - ``ready``
     - in
     - supply ready from the bias block; asynchronous reset when low
   * - ``cmp``
     - in
     - comparator decision; 1 means the code must go up in the direct search
   * - ``g[1:0]``
     - in
     - G1:G0 pins, the gain step after ``done``; asynchronous, synchronised inside
   * - ``trim[7:0]``
     - out
     - DAC code, offset binary, 128 = no differential current
   * - ``gsel[1:0]``
     - out
     - gain step to the ladder's decoder: the step searched, then the selected step
   * - ``half``
     - out
     - half-LSB cell on, during each search
   * - ``hold``
     - out
     - quad gates low, from the first search to the last
   * - ``connect``
     - out
     - sense holds the branch nodes, from 60 clocks before ``hold`` to ``done``
   * - ``swap``
     - out
     - sense reversed, during the second search
   * - ``eq``
     - out
     - equalise the high-gain sense node, first clock of each bit; during the wait,
       sample the static branch voltage
   * - ``strobe``
     - out
     - comparator clock, third clock of each bit
   * - ``done``
     - out
     - codes valid; low from reset to the end of the last search

Timing
------

.. list-table::
   :header-rows: 1

   * - Interval
     - Clocks
     - At 20 MHz
   * - EN or READY rising to the release of the reset
     - 1 to 2
     - 100 ns at most
   * - wait, ``done`` low
     - 120
     - 6.0 us
   * - ``connect`` rising to ``hold`` rising (within the wait)
     - 60
     - 3.0 us
   * - settle, direct
     - 4
     - 200 ns
   * - search of :math:`c_1`
     - 21
     - 1.05 us
   * - settle, swapped
     - 4
     - 200 ns
   * - search of :math:`c_2`
     - 21
     - 1.05 us
   * - store
     - 1
     - 50 ns
   * - one search, ``half`` high
     - 51
     - 2.55 us (the specification's limit is 64)
   * - gap before the search of steps 2, 1 and 0
     - 24
     - 1.2 us
   * - ``hold`` rising to ``hold`` falling, four searches and three gaps
     - 276
     - 13.8 us
   * - ``hold`` falling to ``done`` rising
     - 4
     - 200 ns
   * - release of the reset to ``done`` rising
     - 400
     - 20.0 us
   * - G1:G0 changing to ``gsel`` and ``trim`` changing, after ``done``
     - 4 to 5
     - 250 ns at most

The whole calibration takes 400 clocks after the release of the reset, plus the one to
two clocks of the release itself: 20.1 us at 20 MHz. (The single search of the highest
step alone took 175 clocks and the two release clocks, 10.05 us.)

The wait lets the branch currents settle before the first strobe. The regulating loop of
branch b reaches its gates through coupling capacitors, so a step of the branch-node
voltage leaves a tail of about 1 us in the branch-b current. The step comes when the
sense takes the nodes from the static voltage to the target, about 0.2 V higher. With
``connect`` two clocks before ``hold``, the differential branch current at ss_cold moved
by 1.35 uA between the first strobe and the last; with ``connect`` 60 clocks before
``hold`` it moves by 0.004 uA (bench ``cal``, schematic, no mismatch). The four clocks between the code and ``done`` let the quad gates return to
their bias before the sense lets go of the branch nodes.

Every output comes straight from a flip-flop, so no output glitches.

Logic bench and reset test
--------------------------

Bench ``logic`` (``rtl/bench/run_logic.py``) runs ``sar`` in Icarus under cocotb. At each
strobe the plant model of the calibration (``model/calibration.py``) answers: one branch
offset for each gain step, the DAC of the section *Calibration blocks*, the sense direct or
swapped, and a comparator with an offset and noise from a fixed seed. Each case plants
offsets uniformly over the reach (the DAC's range less the comparator offset), a comparator
offset within 6 LSB and 0.1 LSB rms of noise; six hand-written cases in
``tests/cases/logic_edges.toml`` sit at the ends of the reach. Cases reset through EN and
READY in turn, and all run in one simulation. For each case the bench checks:

- each 7-bit search's code against its crossing, within the comparator noise;
- each stored code's residual, within 1 LSB of the code that nulls the offset;
- ``half`` high for 51 clocks in each search (the specification's limit is 64), 14
  strobes, and ``gsel`` = 3, 2, 1, 0 in turn;
- ``hold``, ``connect``, ``trim`` = 128 and ``swap`` low in each gap;
- ``done`` after the fourth code only, 402 clocks after the release edge;
- after ``done``: ``gsel`` and ``trim`` at the pins' step, then all 12 step changes with
  the two pin bits a clock apart; at every clock ``gsel`` is the old or the new step and
  ``trim`` its stored code, and no search output moves.

The same bench builds ``sar`` in Verilator with ``--x-initial unique`` and runs it with
``+verilator+rand+reset+2`` and seeds 1 to 8: EN tied high, every register random at
time zero, READY rising after 12 to 61 clocks. ``done`` must rise only after four whole
searches, 402 clocks after READY. Every miss is listed by case or seed and counted in
``logic.failures``.

Bench ``reset`` (``rtl/bench/run_reset.py``) runs ``rtl/bench/reset_tb.sv`` in Icarus and
counts the outputs that are X or Z in ten checks: EN low and READY low, each at power-up
before any clock, after one and three clocks, and in the middle of the first search.

.. list-table:: Logic figures, RTL around the model (``signoff sim ... --corner tt``)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - ``logic.failures``, 306 cases and 8 start-up seeds
     - 4
     - 0
   * - ``reset.unknown_outputs``, 10 checks
     - 0
     - 0

The four misses are residuals of 1.01 to 1.12 LSB (seeds 17, 116, 174 and 262). In each,
the comparator's noise decided a trial that lay within about its rms value of the trip
point; with a noiseless comparator the same cases leave 0.01 to 0.88 LSB, and every
search code is within the noise of its crossing. The chopped search resolves 2 LSB and the
half cell centres that to within 1 LSB, so a noisy decision at the edge of the grid can
pass 1 LSB (design note: Residual over one LSB from comparator noise). The row stays open.

Planted fault ``logic_swap_not_inverted`` keeps a bit of the swapped search on the direct
search's decision; on a patched copy the bench listed 1176 misses in 56 cases.

Co-simulation
-------------

``rtl/sar_cosim.sv`` wraps ``sar`` with one input vector and one output vector, because
ngspice's ``vlnggen`` reorders ports:

.. list-table::
   :header-rows: 1

   * - Vector bits
     - Signals
   * - ``din[0]`` to ``din[3]``
     - ``clk``, ``en``, ``cmp``, ``ready``
   * - ``din[5:4]``
     - ``g[1:0]``
   * - ``dout[7:0]``
     - ``trim``
   * - ``dout[8]`` to ``dout[14]``
     - ``half``, ``hold``, ``swap``, ``eq``, ``strobe``, ``done``, ``connect``
   * - ``dout[16:15]``
     - ``gsel[1:0]``

``make cosim`` builds ``build/cosim/sar_cosim.so`` with Verilator from the sources. The
subcircuit ``logic`` in ``ip/logic.sp`` has the ports

``clki en ready cmpq g1 g0 t7 t6 t5 t4 t3 t2 t1 t0 half hold swap eq strobe done connect gs1 gs0 VDD VSS``

In ``dobgain`` the pins G1 and G0 reach the logic only; the ladder's decoder is driven by
``gs1`` and ``gs0``, and ``ready`` comes from the bias block (see *Supply-ready* in the
datasheet).

Each input passes through a ``sky130_fd_sc_hd__buf_1`` and an ``adc_bridge`` into
``d_cosim``. Each output passes through a ``dac_bridge`` with 100 ps edges and a
``sky130_fd_sc_hd__buf_2``, whose output is the port. An output follows the rising edge
of ``clki`` by about 0.55 ns at tt. The clock comes from ``clkbuf`` (``ip/clkbuf.sp``),
two kit inverters that square up the CLK pin.

Every deck that instantiates ``logic`` holds its ``d_cosim`` model, because signoff
replaces ``$ROOT`` in a deck and not in a cell's schematic:

.. code-block:: spice

   .model sequencer d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=300p

The delay of 300 ps stands for the clock-to-output delay of a flip-flop.

Hazards
-------

- ``vlnggen`` names its library after a ``.v`` source. Given ``.sv`` sources it writes a
  file named ``.so``, which the makefile renames. It also exits 0 when Verilator fails,
  so the makefile checks for the file.
- Verilator starts every flip-flop at zero and sees no edge on an EN that is low from
  time zero. ``--x-initial-edge`` makes that first low level reset the logic, so
  ``trim`` reads 128 from the start of a run.
- After ``reset`` and a second ``tran`` in one ngspice process, the co-simulated outputs
  that equal their last value of the previous run are not sent again: ``trim`` read 0
  in place of 128. Run one transient in each ngspice process, and repeat a search
  within it by taking EN low and high again.
- ``eq`` is an operator in ngspice's control language. In ``let``, ``wrdata`` and
  ``print``, write the vector as ``"v(eq)"``, in double quotes.
