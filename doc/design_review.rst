Design review
=============

The findings below come from working concrete cases by hand through the plan before any
circuit was drawn (R1 to R12), and from a second reading of the plan (S1 to S3). Each gives
the failing case, its severity, the fix built into the circuit or the reason for none, and
the bench or run that covers it.
A finding whose check has not been run yet says so. Figures name the run that made them
and are schematic unless marked otherwise.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - critical
     - Two high-gain loops hold node X (the op-amp through M5, the regulating amplifier
       through M3) and nothing sets the branch current. A 5 mV difference between their
       set points moves the branch current by about 0.8 mA and one loop rails.
     - One DC controller a node. The op-amp alone sets X. M3 and M4 take their gate DC from
       a reference diode through a 50 kohm resistor, and the regulating amplifier reaches
       that gate through a 2 pF coupling capacitor (corner 1.6 MHz). See the loop table.
     - ``top`` and ``cal`` operating points from a transient; the loop table below. The
       20-sample operating-point check at ss_cold is not run yet.
   * - R2
     - major
     - X at 0.70 V puts the M5 gate and the IF bias at or above VDD at ss_cold, and a
       bulk-tied follower loses 0.9 dB.
     - X sits at vref, 0.38 V at tt and 0.29 V at ss_cold, made by a replica of the
       follower. The follower body is tied to its source (isolated p-well in layout),
       giving a follower gain of 0.914 at tt (``trim`` bench, AC at 10 MHz).
     - Headroom margins printed at tt and ss_cold: not run yet (listed as pending).
   * - R3
     - critical
     - The sense mirror carries the full branch current, so its mismatch alone gives about
       7 mV worst-of-20 at the input; the high-gain node keeps memory between trials.
     - Chopped search: a 7-bit search direct and a 7-bit search swapped with the decision
       inverted, code c1 + c2; the high-gain node is equalised at the start of each trial.
     - ``cal`` (20 samples at ss_cold in CI). The planted-offset sweep is not built yet.
   * - R4
     - critical
     - Trim LSB above 1 mV at ff_hot when the unit current follows a constant-gm
       reference and 1/A_ssf is left out.
     - The trim is referred through the transconductance simulated in the same run
       (``trim`` and ``cal``). The unit current still comes from the constant-gm
       reference; a V/R unit matched to the ladder is not built yet.
     - ``trim`` at every corner in CI.
   * - R5
     - major
     - A plain SAR leaves a one-sided residual of up to one LSB.
     - A half cell, one unit steered between the branches by ``half``, moves each search's
       decision threshold by half a 7-bit step, so c1 + c2 lands within one LSB of the
       target (logic bench in doc/logic.rst: worst 0.94 LSB over 200 random targets).
     - ``cal``; the self-checking logic bench around the model is not in CI yet.
   * - R6
     - major
     - The start-up wait is sized to the 2 % row, but the search needs 0.01 %: the IF
       coupling leaves 3.6 mV of apparent offset at the first strobe.
     - The IF bias resistor is shorted by a switch until DONE rises (``fast`` in
       ``ifin``); the logic waits 40 clocks after EN.
     - ``startup`` prints the settling of the bias and branch currents. The differential
       branch current at the first strobe is not printed yet.
   * - R7
     - major
     - Compression at ss_cold: -18 dBm out needs 189 mV at the input and 351 uA in the
       ladder, close to the follower's current.
     - Follower 0.5 mA in M1 and 1.5 mA sink, so the shunt device carries 1 mA at rest.
     - ``comp`` at every corner: 0.56 dB at ss_cold with 164 mV of IF amplitude. It
       prints the least follower device current (``ssf_min_ua``) at its largest input
       level, -7 dBm, well past the -18 dBm output point, where the follower starves at
       ss_cold; at the -18 dBm point itself it is not printed yet.
   * - R8
     - major
     - A re-search on a gain-step change with IF and LO live gives a code about 21 LSB off.
     - No search with IF or LO live: one search at start-up, and the benches keep LO and IF
       off until DONE. One stored code a step is not built yet.
     - ``top`` checks that DONE rises before the LO starts. The step-change case is not
       built yet.
   * - R9
     - major
     - LO feedthrough terms at the same frequency were added by RSS at tt gain.
     - Budget in current at ff_hot, added coherently.
     - ``top`` at every corner and 5 mismatch samples a corner.
   * - R10
     - major
     - The two X loops share a node, so a loop broken with the other closed never crosses
       0 dB.
     - Each loop is broken at the input of its load with the other amplifier's output
       held in AC; the joint return ratio at X is measured with both amplifier inputs
       moved off X; the cascode and diode margins report the lower of their own and the
       joint margin.
     - ``stab`` at every step and corner.
   * - R11
     - minor
     - The power budget summed wrongly.
     - Supply current is measured, not summed.
     - ``top`` prints ``power_mw``.
   * - R12
     - minor
     - CI time: a DAC built of unit instances triples the device count.
     - One scaled device a DAC bit; CI wall time is recorded.
     - The wall time that ``.ci/run`` prints.
   * - S1
     - major
     - The logic has no gain-step output, so stored codes for the other steps would be
       searched at the highest step. A 5 mV follower-to-X mismatch then gives -42.5 dBm at
       the lowest step.
     - Not built yet: only the highest step is searched now. The search for each step must
       drive the ladder decoder through a two-bit output of the logic.
     - Listed as pending (``gain_select``).
   * - S2
     - major
     - With EN tied high at power-up the logic is never reset and can wake with DONE high
       and a random code.
     - Not built yet: a supply-ready signal from bias must hold the logic in reset.
     - Listed as pending (``supply_ready``).
   * - S3
     - major
     - The gated phase margins at X are for loops that never run alone; both together
       can have half the margin.
     - ``pm_cascode_deg`` and ``pm_diode_deg`` are the lower of the single-loop margin and
       the margin of the joint return ratio at X, at every step and corner; the joint
       margin is also printed as ``pm_joint_deg``.
     - ``stab``.

Which loop sets each node
-------------------------

.. list-table::
   :header-rows: 1

   * - Node
     - Set at DC by
     - Set in the IF band by
   * - X
     - op-amp through the M5 gate, to vref
     - op-amp and regulating amplifier together
   * - ssfo
     - follower loop (M1, M2) from vifb
     - follower loop
   * - g3 (M3, M4 gates)
     - reference diode through 50 kohm
     - regulating amplifier through the coupling capacitor
   * - branch currents
     - M3 current by the mirror; M5 carries the same by KCL at X
     - IF current split by the two loops; the difference is the IF current exactly
   * - a, b
     - quad sources from vlob (operation) or sense mirror (calibration)
     - quad
