Logic flow
==========

The calibration logic, module ``sar``, goes from RTL to a routed block through the kit's
stock OpenROAD-flow-scripts on the platform sky130hd. To run it, type:

    make flow

This runs ``flow/run.py``, which empties ``build/flow``, takes every ``rtl/*.sv`` except
the ngspice wrappers (``*_cosim.sv``) with ``sar`` as the top, and runs the flow's stages
``synth``, ``floorplan``, ``place``, ``cts``, ``route`` and ``finish`` one after the
other on 2 cores (``--cores``, ``--seed`` for OR_SEED, default 1). It prints each stage as
it runs, writes the flow's own output to ``build/flow/flow.log``, and then prints the
figures below as ``name = value``. It exits non-zero when a stage fails or when a report
that a figure comes from is missing, cut short or unreadable. ``--reports-only`` reads the
reports of an earlier run again. The sign-off bench ``flow`` runs the same script in its
run folder.

Files
-----

================================  ==========================================================
file                              contents
================================  ==========================================================
``flow/config.mk``                the flow's settings: slang front end, corners, utilisation
``flow/constraint.sdc``           clock, port budgets, the EN exception, 5% derate
``flow/report.tcl``               run by the flow after its final report: the per-corner
                                  report ``6_corners.rpt``
``flow/reports.py``               reads the figures from the flow's reports
``flow/run.py``                   the script
================================  ==========================================================

Nothing in the flow names a port but ``clk`` and ``en``: the ports, the cell count and the
core size follow the RTL (the core is sized at 35% utilisation).

Constraints and corners
-----------------------

========================  ====================================================================
item                      setting
========================  ====================================================================
clock                     ``clk``, 50 ns (20 MHz); uncertainty 0.25 ns setup, 0.05 ns hold
inputs and outputs        10 ns (20% of the period) against ``clk``; inputs driven by
                          ``buf_2``, outputs loaded with 10 fF
``en``                    false path: it is asynchronous and only the two-flop release
                          synchroniser takes it; the release from the synchroniser to every
                          other register is timed (recovery and removal)
derate                    0.95 early, 1.05 late, on every cell and net
slow corner               ``ss_n40C_1v60`` (the specification's slow corner is ss, 1.62 V,
                          -20 C)
fast corner               ``ff_100C_1v95`` (the specification's fast corner is ff, 1.98 V, 85 C)
typical corner            ``tt_025C_1v80``, for the power figure only
parasitics                OpenRCX with the platform's one rule set, at every corner
========================  ====================================================================

The flow repairs setup and hold at all three corners, with a hold margin of 0.1 ns
(``HOLD_SLACK_MARGIN``), and repairs antennas after global and detailed routing.

Figures
-------

The slacks are the worst over the slow and fast corners, including recovery and removal
checks, read from ``6_corners.rpt``, which ``flow/report.tcl`` writes in the flow's final
step after extraction. Before it reads them, the script checks that the SDC of that step
still holds the 5% derate. The violations are the detailed router's DRC count plus the
nets that fail the antenna check after it, from the flow's metrics ``5_2_route.json``.

Power is ``report_power`` at the typical corner with every input toggling on 10% of the
clocks (``set_power_activity -input -activity 0.1``) and the clock at 20 MHz, OpenSTA
propagating the activity through the logic. It is not taken from a simulation of the
search; after the search the logic sits idle and only the clock toggles.

The figures below are from the run ``signoff sim signoff/dobgain.toml flow --corner tt``
on the sources of this revision (134 s wall on 2 cores); they come from the routed and
extracted layout of the block.

=====================  ===============  ==========================================
figure                 value            limit
=====================  ===============  ==========================================
violations             0                0 (flow_violations)
setup_slack_ns         37.239 (slow)    >= 0 (flow_setup_slack)
hold_slack_ns          0.1145 (fast)    >= 0 (flow_hold_slack)
setup_slack_fast_ns    38.969
hold_slack_slow_ns     0.4369
area_um2               8616 (92.83 um   die of the block
                       square)
cell_area_um2          3072             cells without fill and tap cells
logic_cells            291              of which 49 flip-flops and 2 hold buffers
power_uw               74.0             typical corner, activity as above
=====================  ===============  ==========================================

The same routed block, timed by hand in OpenROAD at the two Liberty corners that the flow
leaves out, gave setup 37.54 ns at ``ss_100C_1v60`` and hold 0.104 ns at
``ff_n40C_1v95``: cold is the slow side at 1.60 V, and the fast cold view is 10 ps
tighter on hold than the fast hot one. That check is not part of the script.

Not covered here: the flow's GDS is not checked by KLayout or Magic DRC, and no LVS is
run (the flow's ``make lvs`` fails as installed). The slacks hold only for the
constraints above; the signal ``cmp`` is timed as a synchronous input, which it is in use
(the comparator is strobed by ``strobe`` one clock before ``cmp`` is read).

.. figure:: flow_layout.png

   The routed block from the same run (the flow's own picture ``final_all``, scaled
   down): routed layout. The cells sit in the middle rows at the placement density of
   0.65; fill cells take the rest of the core.
