Core layout
===========

The drawn core is built by one Magic Tcl script, ``layout/core.tcl``. Each block is one
Magic cell whose devices come from the kit's generators (``magic::gencell`` on the
``sky130::*_draw`` procedures), placed by the centre of their diffusion at coordinates
given in um and wired with painted rectangles. Two cells are signed off: the switching
quad ``quad`` and the V-to-I stage ``vtoi``. ``vtoi`` places four drawn blocks by their
origins and wires them: the super source follower ``ssf``, the gain ladder ``ladder``,
the micromixer input ``mixin`` and its op-amp ``opamp``.

To build the cells, run:

    make layout

It writes ``build/layout/CELL.mag`` and ``build/layout/CELL.gds`` for every cell in one
batch Magic session and prints Magic's DRC count for each, counted on a flat copy. To
draw the plot below from the GDS, run
``$PYTHON_EXE doc/plot_layout.py build/layout doc/layout.png``.

The main configuration simulates ``vtoi`` and ``quad`` from their extractions with the
parallel fingers merged, which ``make merged`` writes to ``build/merged/CELL.spice``
(see Merged extraction below); ``make test`` builds them before the sign-off runs.

.. figure:: layout.png

   ``vtoi`` (left) and ``quad`` (right), from the GDS of this revision's ``make layout``;
   drawn layout, not extracted. The quad is 47.5 um by 27.8 um, most of it the
   capacitor ``XCAB``. ``vtoi`` is 244.1 um by 144.1 um. The mixer is at the upper
   right with its coupling capacitors at its left and its cascode-gate capacitor
   ``XCV`` at its lower right, the op-amp below the mixer, the ladder at the lower left
   beside the op-amp and the follower above the ladder.

Script
------

The script has a few helpers and one procedure a cell:

.. list-table::
   :header-rows: 1

   * - Procedure
     - What it draws
   * - ``rect``, ``via``, ``stack``, ``pin``, ``pinof``
     - a rectangle; a via with both its metals, inset for the enclosure rules; vias
       between two metals on one rectangle; a labelled port on metal, whose first
       rectangle is kept; that rectangle in the coordinates of the cell that placed the
       block, from which ``vtoi`` draws its wiring
   * - ``device``
     - a kit device at its origin; the generator runs once for each set of parameters
   * - ``fingers``
     - a multi-finger device with a via from each source or drain column up to the metal2
       band of its net
   * - ``gates``
     - the gate straps of a multi-finger device, above and below, joined at one side
   * - ``strip``
     - single fingers of several devices in one diffusion strip (l of 0.26 um or more),
       each finger's gate stubbed to the line of its net above or below, dummies at the
       ends strapped to their outer column
   * - ``pairs``
     - two-finger units at l = 0.15 um sharing their source columns; the gate contacts
       alternate sides, so each side has a near and a far gate line, the far one reached
       by a metal2 jumper
   * - ``ring``
     - a substrate or n-well ring through the kit's ``sky130::guard_ring``
   * - ``stdcell``, ``pinstub``
     - a kit standard cell at its lower left corner; a contact from its li pin to metal2
   * - ``quad``, ``ladder``, ``ssf``, ``mixin``, ``opamp``, ``vtoi``
     - one cell each
   * - ``build``
     - loads a cell, draws it, writes the .mag and GDS and counts DRC errors

The cells to build are the Makefile's ``LAYOUT_CELLS``, in an order that puts each block
before ``vtoi``: ``vtoi`` places its blocks at fixed offsets and finds their ports from the
same session, so a block that moves a port keeps its wiring to ``vtoi`` as long as the
route between them stays clear.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Ports and their metal
   * - ``vtoi``
     - 35175
     - ``ifg`` ``ib_ssf`` ``ib_mix`` ``ib_op`` ``EN`` metal2; ``G1`` ``G0`` metal1;
       ``vref`` ``vcas`` ``a`` metal4; ``b`` metal3; ``VDD`` ``VSS`` metal5
   * - ``quad``
     - 1320
     - ``a`` ``b`` metal4; ``lgp`` ``lgn`` metal2; ``outp`` ``outn`` metal3; ``VSS``
       metal1

The areas are the bounding boxes that the sign-off reports (``signoff run
signoff/dobgain_core.toml``). The blocks inside ``vtoi`` take, by their own bounding
boxes, 2982 um2 (``ssf``), 2877 um2 (``ladder``), 14065 um2 (``mixin``, 32 um of it
wide for ``XCV`` alone) and 4699 um2 (``opamp``), 24623 um2 in all; the rest of ``vtoi``
is space that the placement leaves between them and the supply straps. ``vtoi`` wires
its blocks as follows:

* ``ssfo`` drops on metal3 from the follower's output riser onto the ladder's pin. The
  follower is placed by that riser, so it grows to the left when its rows grow.
* ``X`` leaves the ladder's switch band on metal5 for a metal5 spine beside the
  op-amp, which drops to the op-amp's ``inn`` and rises to the mixer's metal4 line; that
  line runs over the top plate of ``XCX`` to the branch-b mirror.
* ``g5`` and ``gb`` rise from the op-amp's outputs on metal3 and turn on metal4, about
  16 um and 52 um, to the mixer's M5 gates and to the top plate of ``XCG``.
* ``vcas`` runs on metal4 from the mixer's M4C gates down to the op-amp's ``vcm``, and
  across to the top plate of ``XCV``.
* ``EN`` enters on metal2 at the mixer's restart inverter, between its first two rows.
* ``a`` and ``b`` leave the mixer at the right edge, the side that faces the quad.
* ``VDD`` is a metal5 strap along the top and down the right, ``VSS`` one along the
  bottom, up the left and up the right; each block reaches them by a via stack from
  its own supply pin.

Matching
--------

**Quad.** Each switch is eight fingers of 5 um by 0.15 um, drawn as four nf = 2 units.
The units of one pair sit in one diffusion strip in the order ABBAABBA (M6 M7 M7 M6
M6 M7 M7 M6 above, M9 M8 M8 M9 M9 M8 M8 M9 below), so the two switches of each pair
share a centroid and the two pairs share one in x. Neighbouring units share their source column, which is the
pair's tail node ``a`` or ``b``; each drain is the middle column of a unit. A dummy
unit closes each strip, its gates tied to its own source. The gate lines run above and
below each strip, and the two lines between the strips serve both; ``lgp`` and ``lgn``
see the same wiring. One substrate ring surrounds both strips. The 1.5 pF capacitor
``XCAB`` (27.4 um square) sits to the right: ``a`` reaches its top plate on metal4, ``b``
its bottom plate through via2 in the plate's margin.

**Ladder.** The res_high_po bars are 5.73 um wide, in one orientation, side by side at
a 7 um pitch, with a dummy bar at each end: R3A and R3B (2 um each, with ``tm`` between
them), R2, R1 and R0. The four tap switches (nf = 8, 5 um fingers) sit under the gaps
that lead to their taps, their sources on one ``X`` band, and the decoder is a row of
kit cells below the ring. The 1.8 pF roll-off capacitor ``XCF`` stands at the left, its
top plate on ``tm`` by metal4.

**Follower.** The top row holds the PMOS mirror (MP0, MP1 and MP2 at 5, 50 and 5
fingers of 4 um by 0.5 um, MP1 split into two halves of 25 round MP0 and MP2) and the
shunt device M2 (lvt, 24 fingers of 0.35 um) in one n-well. The follower M1 sits in its
own p-well over deep n-well, its body ring on ``ssfo``. The bottom row holds the NMOS
sink (MN0 and MN1 at 2 and 80 fingers of 4 um by 0.15 um, MN1 split into two halves of
40 round MN0) with a dummy at each end.

**Mixer.** The four branch-b mirror halves M3X, M3G, M4X and M4G are one strip of 56
fingers (4 um by 0.3 um) with two dummies at each end. Two fingers that share a drain
form a pair, X pairs and m4d pairs in the order x m m x; each pair holds one g3x and
one g3g finger, the order within a pair mirrored about the strip's centre, so all four
devices share one centroid. M5 and M4C, 14 fingers each, sit in three p-wells over one
deep n-well, n-well strips between them: M5 in two halves of seven round M4C, each well
ringed on its own source (``s5`` or ``s4c``), the two M5 sources joined on metal4. Their
degeneration bars sit below in the same order (RS5, RS4C, RS4CB, RS5B), each pair in
parallel: RS5 and RS5B 3.3 um long, RS4C and RS4CB 2.8 um. The bias mirror (MP1 MP0
MP1, l = 1 um) and the start-up source XMT share one n-well; the reference diode XMR and
the start-up switches stand at the left of the mirror strip. The 200 kohm gate resistors
are eight 25 um segments each in one array of 16 bars, and the coupling capacitors
``XCX`` and ``XCG`` (31.6 um square) stand at the left. The timer's inverter ``XIT`` and
the restart inverter ``XIR`` are kit cells in one row with a tap between the first two
rows; the restart switch ``XSR`` (1 um by 0.15 um) stands right of the mirror's n-well,
its drain on ``tmr``'s metal3 line and its source on the VSS riser of the timer
capacitor ``XCT``. The 2.05 pF cascode-gate capacitor ``XCV`` (32 um square) stands below
the ``b`` line, right of the op-amp.

**Op-amp.** The input pair M1 and M2 is twelve two-finger units (4 um by 0.15 um) in the
order ABBA ABBA ABBA with a dummy unit at each end, sharing the ``tail`` columns, so the
two devices share a centroid. The loads M3 and M4 are one strip in the order ABBA with
a dummy at each end. The second stages M6P and M6N are one strip in the order ABBA ABBA
and the output sources MP2P and MP2N (20 fingers of 5 um by 0.35 um each) one strip in
the order ABBA five times, each with two dummies at each end; the diode MPD, two
fingers on one drain column, stands beside the output sources. The 80 kohm and 40 kohm resistors are
20 um segments in one array of 12 bars, the 50 kohm reference filter four 12.5 um
segments.

Differences from the schematics
-------------------------------

Sign-off's LVS merges parallel devices and series resistors before it compares sizes,
so a resistor drawn as segments in series matches its schematic as one device. The
mixer's coupling capacitors of 31.6 um and ``XCV`` of 32 um are drawn by the kit's
generator with its 30 um limit raised (``wmax``, ``lmax``), which is a default of its
dialog, not a rule.

The op-amp's zero resistors ``XRZP`` and ``XRZN`` are l = 0.51 um in the schematic and
the drawing. At the generator's minimum of 0.5 um it leaves 0.34 um of resistor body,
which Magic's 0.35 um width rule (P+ poly.1a) flags.

Extracted nets and probes
-------------------------

The extracted ``vtoi`` is flat. Its ports keep the schematic's names, and so do the nets
between its blocks (``ssfo``, ``x``, ``g5``, ``gb``), so a probe such as
``v(xvtoi.ssfo)`` works on the schematic and on the extracted cell alike. The nets inside
a block take the block's instance name as a prefix (``xmixin_g3x``, ``xopamp_o1p``),
so a probe of such a net, such as ``v(xvtoi.xssf.nd)``, stops working once ``vtoi`` is
extracted. Magic renumbers the devices and writes every finger as a device of its own;
the merged netlist that the main configuration simulates gives the schematic's names
back (see Merged extraction), so a probe of a device's current works on both, but a
netlist edit that looks for a leaf's subcircuit finds none.

.. list-table:: Extracted wiring capacitance of the main nets (fF), ``signoff extract signoff/dobgain_core.toml vtoi quad``
   :header-rows: 1

   * - Net
     - Total
     - To VSS
     - Note
   * - ``X`` (``x``)
     - 199.4
     - 43.7
     - 90.0 fF of the total is to ``xmixin_g3x``, across ``XCX``
   * - ``ssfo``
     - 147.2
     - 72.2
     - 35.6 fF to VDD, 21.1 fF to the follower's drain ``nd``
   * - ``g5``
     - 82.9
     - 23.3
     -
   * - ``gb``
     - 155.3
     - 17.2
     - 87.6 fF of the total is to ``xmixin_g3g``, across ``XCG``
   * - ``vcas``
     - 121.2
     - 99.5
     - beside the 2.05 pF of ``XCV``
   * - ``a``, ``b`` in ``vtoi``
     - 17.2, 16.6
     - 0.6, 2.7
     -
   * - ``a``, ``b`` in ``quad``
     - 83.2, 98.4
     - 4.9, 19.8
     - 66.5 fF of each between ``a`` and ``b``, beside ``XCAB``

The branch-b gate nodes ``xmixin_g3x`` and ``xmixin_g3g`` carry 36 and 38 fF to VSS,
most of it the bottom plates of ``XCX`` and ``XCG``, which the schematic puts on the gate
side. Together with the 90 fF across each capacitor this lowers both coupling ratios by
about 1.2 %, and with them branch b against branch a. With the gate nodes on the
top plates (``XCX g3x X``, ``XCG g3g gb``) the plates' parasitic would load X and gb
instead.

The wiring between ``vtoi`` and the quad is not drawn: the core's schematic keeps its
estimate of 20 fF on each of ``a`` and ``b``, beside those of ``outp`` and ``outn``.

Sign-off
--------

The core's configuration ``signoff/dobgain_core.toml`` is of kind analog, at tt
(1.80 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V,
85 C, res and cap low). It lists ``vtoi`` and ``quad`` with their GDS, and the four
blocks inside ``vtoi`` with their schematics and no layout of their own, so that the LVS
of ``vtoi`` finds them. It checks DRC in KLayout and in Magic, LVS, extraction with
capacitance only, and two rows on the drawn cells alone.

Its bench ``coregm`` drives the extracted ``vtoi`` from a 50 ohm IF source at 1.13 V,
with the nominal block currents (50, 50 and 20 uA) sunk from its bias pins, into the
extracted quad held static with its drains at VDD. Before the AC runs it sets the
references as the bias block does, by four operating points: ``vref`` on the follower's
output, so that the ladder carries no DC, ``vcas`` on the M5 gate, and the quad's gates
so that the tails sit 0.3 V above X. It prints the 10 MHz transconductance
i(a) - i(b) of each step, the steps between them and the branch balance
|20 log |i(a)/i(b)|| of each step.

.. list-table:: Checks, ``signoff run signoff/dobgain_core.toml``
   :header-rows: 1

   * - Check
     - ``vtoi``
     - ``quad``
   * - DRC, KLayout
     - no violation
     - no violation
   * - DRC, Magic
     - no violation
     - no violation
   * - LVS
     - 99 devices, 13 ports match
     - 5 devices, 7 ports match
   * - wiring capacitance (fF)
     - 1798
     - 159

.. list-table:: Rows on the drawn core, extracted ``vtoi`` and ``quad``, the same run
   :header-rows: 1

   * - Corner
     - gm, lowest to highest step (mS)
     - Steps (dB), limit 2.4 to 3.6
     - Branch balance (dB), limit 1.0
   * - tt
     - 0.803 to 2.224
     - 2.924 to 2.963
     - 0.196 to 0.198
   * - ss_cold
     - 0.728 to 2.023
     - 2.940 to 2.971
     - 0.842 to 0.845
   * - ff_hot
     - 0.887 to 2.407
     - 2.845 to 2.918
     - 0.480 to 0.483

The bench holds the quad's tails 0.3 V above X whatever the quad's size, so its balance
at ss_cold follows M5's VDS and sets the longest RS5 that the core can take: at 3.6 um
it gave 1.153 dB at ss_cold (a run of the same configuration, extracted). Its figures
on the schematics (``--schematic``) are from the revision before the eight-finger quad
and have not been rerun.

The planted fault ``quad_gate_swap`` exchanges the gate nets of M8 and M9 in the
script, which draws the lower pair switching with the wrong LO phase. LVS of the quad
catches it. The whole run of the configuration, with its planted fault, takes 51 s.

The main configuration's circuit fault ``opamp_miller_cap`` now sits in the drawing as
well as the schematic: its patch enters the Miller capacitor XCCP as 2.2 um a side in
place of 12.2 um in both ``ip/opamp.sp`` and the script (the wires to its plates carried
on to the smaller plates), so the extraction still matches the schematic and the fault's
build (``make -B cosim layout merged``) gives the core that the benches simulate. A
patch of the schematic alone no longer serves, since the benches simulate the extracted
``vtoi``. The generator draws no MIM capacitor under 2 um a side, so the decimal slip of
the earlier patch (1.22 um) cannot be drawn. ``stab`` at tt on the patched core
(``signoff sim -j 1 --corner tt signoff/dobgain.toml stab`` in a patched copy) gives
stability_cascode 21.8 deg (row 45 deg), stability_diode 23.7 deg and stability_joint
30.4 deg.

Merged extraction
-----------------

Magic writes every finger as a device of its own: the flat ``vtoi`` holds 502 MOS
devices, and a transient of the whole path spends most of its time on them. ``make
merged`` runs ``signoff extract signoff/dobgain_core.toml vtoi quad`` and then
``layout/merge_fingers.py`` on each netlist, with the schematics of ``ip/`` beside it:

* Fingers with the same model, nets, w and l, drain and source in either order, become
  one device with m = N and mult = N and the mean of their junction areas, so that
  m = N keeps the total. Shorted dummies of one strip become one shorted device.
* A merged device that matches one schematic device alone, by nets, model, w, l and
  finger count, takes that device's name, with the instance path before it
  (``xmixin.XM5``, ``XM6`` in the quad), and its drain and source in the schematic's
  order: ngspice then gives it the schematic's probe path,
  ``@m.xtx.xcore.xvtoi.xmixin.xm5.msky130_fd_pr__nfet_01v8[id]``, and a bench that
  picks its source by position finds it.
* Each net of the cell's own level takes its schematic's spelling: the extraction
  writes ``X`` as ``x``.
* Capacitors, resistors and the wiring capacitance pass unchanged.

``vtoi`` becomes 83 MOS devices, 40 of them under their schematic names (every MOS
device of its four leaves; the rest are dummies and the transistors of kit cells), and
the quad 6, 4 named. ``signoff/dobgain.toml`` names these netlists (``extracted`` of
its ``[[cell]]`` keys), and the sign-off checks each against the schematic before it
simulates it; DRC and LVS of the GDS stay in the core's configuration. ``make merged``
fails where the extraction doesn't match the schematic. The test
``tests/test_merge_fingers.py`` merges a small case, checks the names, the drain order
and the spelling, and checks that ngspice gives the same drain currents before and
after.

Main benches on the extracted core
----------------------------------

A configuration with the ``[[cell]]`` keys of ``vtoi`` and the quad simulates them from
``build/merged/``, every other block from its schematic. The decks include
``ip/vtoi.sp`` and the sign-off puts the extracted cell in its place; for the command
bench ``stab`` the copy lists ``vtoi`` in place of its four leaves, and its loops are cut
on nets that the drawn stage keeps. ``signoff/dobgain.toml`` itself still simulates the
schematics.

Against ``vtoi``'s final schematic, only these benches have been run on the drawn stage;
``startup`` does not run on either netlist, since ``ip/txpath.sp`` still instances
``core`` without its ``EN`` port (``unknown subckt: ... core``).

.. list-table:: Main benches on this revision (eight-finger quad, RS5 3.3 um unless said), one run each
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Extracted
     - Schematic
   * - ifbw, tt
     - bw_mhz (if_bandwidth), least; ratio_db (branch_balance)
     - 211; 0.03 to 0.66
     - 225; 0.04 to 0.26
   * - ifbw, ss_cold
     - bw_mhz, least; ratio_db
     - 153; 0.34 to 0.82
     - 162; 0.25 to 0.56
   * - ifbw, ff_hot
     - bw_mhz, least; ratio_db
     - 282; 0.01 to 0.32
     - 304; 0.09 to 0.40
   * - stab, tt
     - pm_ssf, pm_cascode, pm_diode, pm_joint, pm_joint_tie (deg, least)
     - 79.8, 95.9, 95.9, 95.9, 93.8
     - not rerun
   * - stab, tt
     - pm_cm, pm_vref, pm_vlob, pm_outbuf (deg, least)
     - 59.4, 67.7, 103.9, 90.4
     - not rerun
   * - stab, ss_cold
     - least of all loops (deg)
     - 66.2 (pm_vref)
     - not rerun
   * - gain, ss_cold
     - gain_max_db (conversion_gain); step_db (gain_step)
     - -4.298; 2.949 to 2.979 (RS5 3.6 um)
     - -3.757; 2.950 to 2.980

The extracted runs are ``signoff sim -j 2 CONFIG BENCH --corner C`` on a copy of
``signoff/dobgain.toml`` with the ``[[cell]]`` keys of ``vtoi`` and the quad (for
``stab``, with ``vtoi`` in place of its four leaves); the schematic runs use
``signoff/dobgain.toml`` as it is. On the previous revision (four-finger quad, RS5
2.95 um) the same runs gave, extracted and schematic: branch balance 0.25 to 0.93 and
0.13 to 0.52 dB at tt, 0.56 to 1.08 and 0.47 to 0.82 dB at ss_cold, 0.00 to 0.58 and
0.03 to 0.19 dB at ff_hot; conversion gain at ss_cold -3.569 and -3.327 dB; least phase
margin at tt 59.4 deg (pm_cm), extracted.

At the crossing corners (``benches/design/crossings.toml``, its include pointed at the
extracted copy), the extracted balance is at most 0.53 dB at ss_hot_low (previous
revision 0.80), 0.45 dB at ff_hot_low (0.72), 0.32 dB at ff_hot_passive_high (0.35) and
0.36 dB at ss_hot_low_passive_high (0.48), but 1.13 dB at ss_cold_passive_low (1.37),
80 MHz with one pair on, over the limit of 1.0. On the schematic it is at most 0.73 dB
over all eight corners (previous revision 0.98). The cause and what is left are in
Branch balance over the limit on the drawn stage, among the design failures. The
eight-finger quad costs 0.73 dB of conversion gain at ss_cold, extracted.

