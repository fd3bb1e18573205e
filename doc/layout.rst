Core layout
===========

The drawn core is built by one Magic Tcl script, ``layout/core.tcl``. Each block is one
Magic cell whose devices come from the kit's generators (``magic::gencell`` on the
``sky130::*_draw`` procedures), placed by the centre of their diffusion at coordinates
given in um and wired with painted rectangles. Three blocks are drawn so far: the
switching quad ``quad``, the gain ladder ``ladder`` and the super source follower
``ssf``. The micromixer input ``mixin`` and its op-amp ``opamp`` are simulated from
their schematics until they are drawn.

To build the cells, run:

    make layout

It writes ``build/layout/CELL.mag`` and ``build/layout/CELL.gds`` in batch Magic and
prints Magic's DRC count for each cell, counted on a flat copy. To draw the plot below
from the GDS, run ``$PYTHON_EXE doc/plot_layout.py build/layout doc/layout.png``.

.. figure:: layout.png

   The drawn quad, ladder and ssf (left to right), from the GDS of this revision's
   ``make layout``; drawn layout, not extracted.

Script
------

The script has a few helpers and one procedure a block:

.. list-table::
   :header-rows: 1

   * - Procedure
     - What it draws
   * - ``rect``, ``via``, ``pin``
     - a rectangle; a via with both its metals, inset for the enclosure rules; a
       labelled port on metal
   * - ``device``
     - a kit device at its origin; the generator runs once for each set of parameters
   * - ``fingers``
     - a multi-finger device with a via from each source or drain column up to the metal2
       band of its net
   * - ``gates``
     - the gate straps of a multi-finger device; at l = 0.15 um the generator puts the
       gate contacts on alternate sides, so both sides are strapped and joined
   * - ``ring``
     - a substrate or n-well ring through the kit's ``sky130::guard_ring``
   * - ``stdcell``, ``pinstub``
     - a kit standard cell at its lower left corner; a contact from its li pin to metal2
   * - ``quad``, ``ladder``, ``ssf``
     - one block each
   * - ``build``
     - loads a cell, draws it, writes the .mag and GDS and counts DRC errors

The cells to build are the Makefile's ``LAYOUT_CELLS``. To add ``mixin`` and ``opamp``,
write ``proc mixin`` and ``proc opamp`` with the same helpers, add both names to
``LAYOUT_CELLS`` and to the cells of the core's sign-off configuration, and remove their
``layout = ""`` entries there.

Floorplan and matching
----------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Ports and their metal
   * - ``quad``
     - 1450
     - ``a`` ``b`` metal4; ``lgp`` ``lgn`` metal2; ``outp`` ``outn`` metal3; ``VSS``
       metal1
   * - ``ladder``
     - 1336
     - ``ssfo`` ``X`` metal2; ``G1`` ``G0`` ``VDD`` ``VSS`` metal1
   * - ``ssf``
     - 1415
     - ``ifg`` ``ib`` ``VDD`` ``VSS`` metal2; ``ssfo`` metal3

The areas are the bounding boxes that the sign-off reports.

**Quad.** Each switch is four fingers of 5 um by 0.15 um, drawn as two nf = 2 units.
The units of one pair sit in one diffusion strip in the order ABBA (M6 M7 M7 M6 above,
M9 M8 M8 M9 below), so the two switches of each pair share a centroid and the two
pairs share one in x. Neighbouring units share their source column, which is the
pair's tail node ``a`` or ``b``; each drain is the middle column of a unit. A dummy
unit closes each strip, its gates tied to its own source so that the device is
shorted. The gate lines run above and below each strip, and the two lines between the
strips serve both; ``lgp`` is the nearer line above the top strip and ``lgn`` the
nearer one below the bottom strip, so the two LO nets see the same wiring. The
extracted wiring capacitance is 10.1 fF on each of ``lgp`` and ``lgn``, 15.7 fF on
``outp`` and 15.0 fF on ``outn``. One substrate ring surrounds both strips, and the two
22 um by 22 um tail capacitors sit to the right, their top plates reached on metal4.

**Ladder.** The four res_high_po bars are 5.73 um wide, in the same orientation, side
by side at a 7 um pitch, with a dummy bar of the same width at each end (shorted and
tied to the ring). The lengths 5.26, 1.63, 2.86 and 4.53 um share no unit, and a series
split would add a contact head of about 58 ohm at each joint and move the taps, so
each resistor is one bar. The four tap switches (nf = 8, 5 um fingers) sit under the
gaps between the bars, their sources on one ``X`` band. One substrate ring surrounds
bars and switches. The decoder is one row of kit cells (two inv_1, four and2_1, a
tapvpwrvgnd_1 at each end) below the ring.

**Follower.** The top row holds the PMOS mirror, 1:10:1 with the 10 split into two
halves of five fingers round the two unit devices, a dummy at each end, and the shunt
device M2 (16 fingers) in one n-well with an n-well ring. The follower M1 (16 fingers)
sits in its own p-well over deep n-well, with a p-well ring on ``ssfo`` for its body
and the deep n-well ring on ``VDD``. The bottom row holds the NMOS mirror, 1:30 with
the 30 split into two halves of 15 round the diode, a dummy at each end, in a
substrate ring. The deep n-well must keep 4.5 um from any other n-well (nwell.7), which
sets the spacing of the rows.

Differences from the schematics
-------------------------------

Sign-off's LVS merges parallel devices before it compares sizes, so every block
matches its schematic as it stands. One split differs: each quad switch is drawn as
four fingers of w = 5 um, where ``ip/quad.sp`` has m = 5 of w = 4 um (20 um in both).
Five fingers can't share a centroid with five others in rows. The schematic that
matches the drawing is ``w=5 l=0.15 m=4 mult=4`` with the junction areas of a 5 um
finger. Every other block is drawn with its schematic's finger width and count.

Extracted nets and probes
-------------------------

The extracted netlists keep every port and the inner nets that the LVS matched to the
schematic, under the schematic's names: ``nd`` and ``nbias`` in ``ssf``, ``t3`` to
``t0``, ``s3`` to ``s0``, ``g1n`` and ``g0n`` in ``ladder``; the quad has no inner net.
Devices are renumbered and every finger is a device of its own, so a probe of a
device's current or a netlist edit by instance name stops working once a block is
extracted.

Sign-off
--------

The core's configuration ``signoff/dobgain_core.toml`` is of kind analog, at tt
(1.80 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V,
85 C, res and cap low). It checks DRC in KLayout and in Magic, LVS, extraction with
capacitance only, and one row on the drawn blocks. Its bench ``coregm`` drives the
extracted follower and ladder from a 50 ohm IF source at 1.1 V, with 50 uA into ``ib``
and ``X`` held at AC ground by a bench capacitor (its DC is left to the follower, so
the ladder carries none), and prints the 10 MHz transconductance of each step and
the steps between them.

.. list-table::
   :header-rows: 1

   * - Check
     - ``quad``
     - ``ladder``
     - ``ssf``
   * - DRC, KLayout and Magic
     - no violation
     - no violation
     - no violation
   * - LVS
     - 6 devices, 7 ports match
     - 36 devices, 6 ports match
     - 7 devices, 5 ports match
   * - wiring capacitance (fF)
     - 144.6
     - 95.6
     - 192.9

.. list-table:: Row core_gain_step, extracted follower and ladder
   :header-rows: 1

   * - Corner
     - gm, lowest to highest step (mS)
     - Steps (dB), limit 2.4 to 3.6
   * - tt
     - 0.825 to 2.308
     - 2.966 to 2.993
   * - ss_cold
     - 0.746 to 2.093
     - 2.980 to 3.001
   * - ff_hot
     - 0.915 to 2.508
     - 2.886 to 2.939

The same bench on the schematics gives the same steps to 0.0001 dB. The whole run of
the configuration, with its planted fault, takes about 10 s.

The planted fault ``quad_gate_swap`` exchanges the gate nets of M8 and M9 in the
script, which draws the lower pair switching with the wrong LO phase. LVS of the quad
catches it.
