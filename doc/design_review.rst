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
     - No search with IF or LO live: four searches at start-up, one a step, and G1:G0
       only select a stored code after DONE. The benches start the LO and IF on DONE.
     - ``top`` changes the step from the highest to the lowest 10 ns after DONE with the
       IF and LO live and prints ``lo_ft_step_dbm`` in a window 400 ns after DONE, with
       the samples of lo_feedthrough_mismatch (project row lo_feedthrough_step, -45 dBm).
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
     - The logic searches each step in turn (3, 2, 1, 0) with its two-bit output ``gsel``
       on the ladder's decoder, stores four codes, and after DONE selects the code of the
       step that G1:G0 ask for (document *Calibration logic*; changed sequence reviewed as
       P1 to P8 below).
     - ``logic`` (every search's code, the stored code each step selects); ``cal`` (four
       searches on transistors, ``cycles`` from ``half``); ``top`` (``lo_ft_step_dbm``
       after a change to the lowest step with the LO live).
   * - S2
     - major
     - With EN tied high at power-up the logic is never reset and can wake with DONE high
       and a random code.
     - The bias block gives READY: low while its start-up node shows no bias current or a
       detector sees the supply below 1.29 to 1.45 V, and then a further 0.35 to 0.5 us
       while the bias current charges a capacitor from 0 V. The logic is held in reset
       while EN or READY is low.
     - ``startup`` prints ``ready_us`` with EN tied to VDD at every corner; the logic
       bench's start-up case with Verilator's seeded random registers; ``reset``.
   * - S3
     - major
     - The gated phase margins at X are for loops that never run alone; both together
       can have half the margin.
     - ``pm_cascode_deg`` and ``pm_diode_deg`` are the lower of the single-loop margin and
       the margin of the joint return ratio at X, at every step and corner; the joint
       margin is also printed as ``pm_joint_deg``.
     - ``stab``.

Findings of the review of the landed circuit
--------------------------------------------

The findings D1 to D9 come from the review of the whole circuit on transistors, V1 to V9
from the review of the changed V-to-I stage and quad (one reviewer, given only the
specification and the changed plan), and C1 onwards from the review of the changed
calibration sense. Figures are schematic unless marked extracted, and name their run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - critical
     - Branch balance: at tt, highest step, quad static, |i(a)/i(b)| was 8.5 dB at 10 MHz
       and 23 dB at 2 MHz, 51 deg off antiphase at 10 MHz; the two loops that set the
       branch input impedances were unrelated. ``ifbw`` showed only i(a) - i(b).
     - One fully differential op-amp drives both branches: one output on the M5 gate, the
       other through 2 pF on one half of the M3/M4 diode; the other half is driven from X
       (the unit term). M5 is degenerated to the gain of one half and its body tied to its
       source. One DC controller a node stays (design note: Branch currents out of
       balance).
     - ``ifbw`` prints ``ratio_db`` and ``phase_deg`` at 10, 80 and 160 MHz at every step,
       held by the project rows branch_balance (1 dB) and branch_antiphase (10 deg) at tt,
       ss_cold and ff_hot. Schematic ``ifbw`` after the crossing repair: worst 0.82 dB and 2.5 deg over tt, ss_cold and ff_hot, both quad states; at the five crossing corners (benches/design/crossings.toml) worst 0.97 dB and 3.8 deg (design note: Branch stack at ss, 1.62 V, 85 C). Extracted core, quad of eight fingers (CI run of 505d46f): worst 0.82 dB (ss_cold) and 2.1 deg; at the crossing ss_cold_passive_low 1.13 dB, open (design note: Branch balance over the limit on the drawn stage).
   * - D2
     - critical
     - LO feedthrough right after DONE: with the LO started 50 ns after DONE, -44.94 dBm at
       tt; DONE rose while the branch gates were still settling from the change of mode.
     - The sense connects 60 clocks before ``hold`` and holds the branch nodes at a target that predicts their voltage with the LO running; the quad is released four clocks before ``connect`` falls and DONE rises (make-before-break), so the branch nodes do not step at DONE.
     - ``cal`` starts the LO 9.2 ns after DONE and reads the residual from 50 ns after DONE: 0.29 mV worst of 20 samples at ss_cold. ``top`` at tt and ss_cold with no mismatch: -69.3 and -83.2 dBm. ``top`` with its mismatch samples is run by CI only.
   * - D3
     - major
     - Follower sink headroom: 12.7 mV above Vdsat at the -18 dBm-output peak at ss_cold,
       because X sat at 0.29 V.
     - Sink at L 0.15, lvt shunt device, X raised, vlob stacked on vref so that M5's VDS does
       not depend on X (design note: Follower sink without room at the IF peak).
     - ``headroom`` (benches/design/headroom.toml, schematic, outside CI): least branch margin 115 mV at tt, 55 mV at ss_cold, 53 mV at ss 1.62 V 85 C, 117 mV at ff_hot; amplifier outputs at least 324 mV from either rail; least follower current (R7) 66 uA at ss_cold.
   * - D4
     - major
     - A decaying step in the transient windows: the IF started at its peak, so the 200 ns
       input coupling carried a step through the window; compression read 0.56 dB at
       ss_cold against 0.24 dB in steady state.
     - The IF starts where its coupling carries no step (``benches/drive.inc``, shared by
       ``gain``, ``comp`` and ``twotone``); windows start after the input coupling has
       settled.
     - ``gain``, ``comp`` and ``twotone`` print ``drift_db``, the change of the measured
       tone between the window and the period before it, and ``ifg_drift_mv``, the change
       of the IF node's mean. Figures in the CI run's logs.
   * - D5
     - major
     - The ifbw figure was the output tank: -3 dB at 2.45 GHz beside the combiner's
       resonance, at ss_cold.
     - ``ifbw`` measures with the combiner shorted, so ``bw_mhz`` is the V-to-I stage's
       own roll-off; the roll-off then found gave a 42 % spread, mended by a shared pole
       in the ladder (design note: Bandwidth spread across the steps). Since V1 the bandwidth is taken on the switch currents with one pair held on.
     - ``ifbw`` bw_mhz and spread_pct, rows if_bandwidth and bandwidth_spread. Schematic, tt: 202.7 to 227.9 MHz, spread 12.4 %.
   * - D6
     - major
     - Mismatch statistics: 41 kit devices with m=N and no mult=N carried sqrt(N) too much
       mismatch; offset_pre_mv up to 42 mV at ss_cold.
     - Every multiplied kit device carries mult=N (design note: Mismatch of multiplied kit
       devices, with the 20 samples before and after: sigma 12.7 to 6.4 mV, worst 42.0 to
       20.2 mV at ss_cold).
     - ``cal`` prints ``offset_pre_mv`` for every sample. 20 samples at ss_cold after the new sense: offset_pre_mv 1.0 to 27.7 mV.
   * - D7
     - major
     - The three residual misses had pre-trim offsets beyond the trim reach, and the final
       codes were not printed.
     - The search now sees the branch currents of operation (C-rows below); the trim reach at ss_cold is 35.0 mV against the worst pre-trim offset of 27.7 mV.
     - ``cal`` prints ``code_direct``, ``code_swapped`` and ``code_stored`` for every
       sample. 20 samples at ss_cold: the largest stored code 223, 32 codes inside full scale.
   * - D8
     - major
     - LO leakage that the calibration does not see: -46.1 dBm at a sample whose residual
       was 0.39 mV.
     - Short runs split the leakage by block: the quad's own threshold mismatch, through
       the grounded capacitors on its common-source nodes, was the largest part. One
       floating 1.5 pF capacitor between the two nodes replaces them (design note: LO
       feedthrough from the quad's own mismatch).
     - ``top`` with its mismatch samples at every corner (lo_feedthrough_mismatch). CI run of 505d46f, extracted core: worst -51.7 dBm (tt sample 1) of 15 samples, every sample below -50 dBm.
   * - D9
     - minor
     - Two instances named XRS in the bias block.
     - The replica sink is XSR.
     - LVS of the netlist by the sign-off's own reading; no run of its own.
   * - V1
     - major
     - The floating capacitor between the quad's common-source nodes, at 4 pF, forms a
       differential pole near 80 to 110 MHz with the switches' source resistance, which
       the branch meters at a and b don't see.
     - 1.5 pF. ``ifbw`` holds the quad static with one pair on and meters the quad's output currents; the branch-meter roll-off is printed apart as ``bw_branch_mhz``.
     - ``ifbw`` bw_mhz, schematic: 148 to 295 MHz over the eight corners of benches/design/crossings.toml, spread at most 15.9 % (ss_cold).
   * - V2
     - major
     - The LO budget at tt: the leakage is the conversion gain plus 20 log of the residual
       offset plus 10 dB, so at tt a residual of about 1 mV is the most that keeps -45 dBm.
     - The residual is held far below the budget: 0.013 mV at tt, 0.29 mV worst of 20 at ss_cold (``cal``, schematic).
     - ``cal`` prints ``residual_mv`` at tt and ff_hot with 5 samples (project row);
       ``top`` the leakage at every corner with its samples. Project row residual_offset_corners (5 samples at tt and ff_hot) in CI.
   * - V3
     - major
     - One code for four gain steps (as S1).
     - Not built yet.
     - Listed as pending (``stored_codes``, ``gain_select``).
   * - V4
     - major
     - EN toggled without a supply ramp: the start-up timer of the branch-b gates keeps its
       charge, so a restart skips the tie.
     - An inverter from EN and an nfet empty the timer capacitor while EN is low; the logic resets on EN and counts its wait again.
     - benches/design/restart.sp (schematic): release 1.78 us after the first start and 1.77 us after a restart at tt, 2.07/2.06 us at ss_cold, 1.31/1.31 us at ff_hot. The search restart bench (benches/design/restart_search.sp) is built but not run.
   * - V5
     - major
     - The vref replica loop and the vlob follower loop had no stability run (damping
       estimated at 0.32).
     - The vref replica loop had 29.2 deg at tt; 0.8 pF from its dominant node to VDD gives 68.0 deg.
     - ``stab`` pm_vref 66.5 to 70.1 deg and pm_vlob 103.5 to 104.1 deg at tt, ss_cold and ff_hot (rows stability_vref, stability_vlob, 45 deg). At ss, 1.98 V, -20 C, res and cap high (``stab`` on the design configuration calreview) pm_vref was 22.0 deg, from the constant-gm core's start-up left on there; with XSU2 at 8 um it is 65.3 deg, and 67.7, 66.2 and 69.8 deg at tt, ss_cold and ff_hot (extracted core; design note: vref loop ringing at ss, 1.98 V, -20 C).
   * - V6
     - major
     - The joint return ratio at X was shown in operation only, not in the tie and
       calibration states, and the op-amp's common-mode loop had no run.
     - ``stab`` cuts every loop on nets that the drawn stage keeps and adds the tie state and the common-mode loop. The calibration state is cut the same way at the op-amp's input on X, with the sense holding a and b.
     - pm_joint 95.9 to 98.0, pm_joint_tie 94.8 to 96.6, pm_cm 57.3 to 75.3 deg (rows stability_joint, stability_joint_tie, stability_cm). Calibration state, design bench ``calstab`` (schematic, both ``swap`` and ``eq`` states): least 97.6 deg at 141 MHz (tt), 96.3 deg at 100 MHz (ss_cold), 98.6 deg at 189 MHz (ff_hot).
   * - V7
     - minor
     - vcas at the cascode M4C's gate had no capacitance of its own, and the balance left
       out M4's output conductance.
     - 2.05 pF MIM from vcas to VSS at M4C; M5's degeneration 122 ohm, sized with M4's output conductance (4.7 % of branch b).
     - ``ifbw`` balance as in D1.
   * - V8
     - minor
     - The search's trial settling with the floating capacitor across the sense inputs.
     - None needed.
     - ``cal`` at ss_cold, no mismatch: at most 0.019 uA into the capacitor at any strobe, nodes within 1.5 mV of the target; first-strobe change 0.004 uA, row first_strobe (0.1 LSB).
   * - V9
     - minor
     - The reference's bandwidth at 10 MHz.
     - vref has its own copy of the IF-bias generator, so the IF never reaches it (design note: IF signal on the X reference).
     - ``trim`` transconductance 2.20 mS at tt, as the follower and ladder predict. No AC run of vref alone.
   * - C1
     - critical (review)
     - The hold pfets stay in series with the LO in operation, gate at VSS; at ss 1.62 V the
       lower LO swing may not pass.
     - None: the gain and LO figures are simulated through these switches.
     - ``gain`` and ``top`` at ss_cold run through them: -3.3 and -3.8 dB, met.
   * - C2
     - critical (review)
     - At ``swap`` the newly selected sense gate starts at VSS while the quad is off.
     - Not changed.
     - ``cal`` prints the branch-node shift over every trial: at most 16.5 mV of 20 at
       ss_cold over 20 samples, so the nodes did not collapse; residual 0.29 mV worst.
   * - C3
     - major (review)
     - The 8 um pfet gate switch sits inside each servo loop; no phase margin shown.
     - None needed.
     - Design bench ``calstab`` (schematic): Middlebrook double injection at each amplifier's
       input on its branch node, both ``swap`` and ``eq`` states, DAC at code 128.
       Least margin 79.5 deg at 29.9 MHz (tt), 82.6 deg at 18.9 MHz (ss_cold), 72.7 deg at
       35.5 MHz (ff_hot), each on the side whose device drains into ``sp`` with ``eq`` low;
       one crossing each. No step response of the servo alone has been run.
   * - C4
     - major (review)
     - The hand-over is not make-before-break at either end.
     - ``connect`` rises 60 clocks before ``hold``; the quad is released four clocks before
       DONE.
     - ``cal``: first-strobe change 0.004 uA at ss_cold; LO 9.2 ns after DONE.
   * - C5
     - major (review)
     - The off sense devices load a and b in operation.
     - They are in every transient bench of the whole circuit.
     - ``gain`` and ``top`` include them.
   * - C6
     - minor (review)
     - The target fit uses VDD for the corner; at ss 1.98 V the target may miss by about
       30 mV (estimate).
     - Not made yet (design note: Search off at ss, 1.98 V, -20 C).
     - ``cal`` at the crossings (benches/design/calreview.toml, schematic, no mismatch): at
       ss 1.98 V -20 C the target is 17 mV low and the residual 2.47 mV (fails 2 mV); at ss
       1.62 V 85 C it is 20.4 mV high and node b leaves its voltage by 25.3 mV (fails 20 mV),
       residual 0.026 mV; at ss 1.98 V 85 C, 2.0 mV high, residual 0.21 mV. The residual at
       ss 1.98 V -20 C comes from the bias block's vref loop, 21.97 deg there (``stab``,
       pm_vref_deg, row 45 deg), which rings at 16 MHz: X 9.34 mV and the branch difference
       23.2 uA peak to peak before the search (design bench ``calripple``). A lift on nb and
       VDD fits the six corners to about +-9 mV at best, one on nb and vlob to 2.9 mV, which
       needs vlob at the sense. Since the bias block's start-up fix and the target refitted
       to the drawn quad (extracted core, same bench): ss 1.98 V -20 C residual 0.055 mV,
       target 6.7 mV low, met; ss 1.62 V 85 C target 13.6 mV high, node a 23.1 mV from its
       voltage (fails 20 mV). Open at ss 1.62 V 85 C.
   * - C7
     - minor (review)
     - The chopped sum resolves 2 LSB (design note: Chopped search resolving two LSB).
     - Not changed.
     - ``offsets`` row offset_sweep at 1 LSB.
   * - C8 to C12
     - minor (review)
     - Sense offset in the reach budget; timer margin before the first strobe; the start of
       the cycle count; sense headroom; one trim for four steps.
     - C9: the wait is 120 clocks after EN; C10: cycles count from ``hold``; C12 is S1.
     - C8: ``cal``, ss_cold, 20 samples (the run in *Calibration blocks*): the part that
       changes sign with ``swap`` (sense and comparator), c1 - c2, is at most 8 LSB (about
       2.2 mV) and 4.4 LSB rms; the worst sample needs 100 of the 127 LSB that a search
       reaches (27.7 mV and 5 LSB). C11: design bench ``calhead`` misses both bars (design
       note: Sense servo without room at the low supply): least VDS - Vdsat -52 mV
       (ss_cold) and -218 mV (ss 1.62 V 85 C), servo output 184 and 88 mV from VDD. Two
       attempts with the common-gate pairs in switched p-wells (design note) bring the
       outputs 211 mV or more from VDD, but leave the tails at 34 mV (ss_cold) and the
       common-gate device on ``sp`` at 7 mV (ss 1.62 V 85 C). A third attempt, native
       common-gate devices and pfet-input servos, meets every bar (least 64.3 mV, outputs
       816 mV or more from VDD) but lets a trial move node ``b`` by 24.6 mV at tt sample 2
       (row search_hold_b, 20 mV), so it is not kept. Open.
       C12 pending (``stored_codes``).

Findings of the review of the per-step calibration
--------------------------------------------------

The changed sequence (one search and one stored code a gain step, a supply-ready reset,
the gain pins selecting a stored code after DONE) was given to one reviewer with only the
specification and the changed plan. The reviewer worked cases by hand; the figures in the
last column are from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - critical
     - A slowly rising supply is calibrated below 1.62 V: with READY at about 0.75 V
       (ff, 85 C) and a 0 to 1.8 V ramp in 1 ms, the whole calibration runs between 0.75
       and 0.79 V.
     - The supply detector's tap was set to 0.49 VDD, so that READY needs the bias
       running and VDD above 1.29 V (ff_hot), 1.37 V (tt) or 1.45 V (ss_cold) on a 20 us
       ramp (design bench ``ready``, schematic). No reference better than a threshold
       voltage is on the die, so the threshold cannot sit within 1.45 to 1.55 V at every
       corner, and no hold-off counter was added: each code is found at the supply of its
       search, so the supply must have settled at its final value within 6 us (the
       120-clock wait) of passing the lowest threshold, 1.29 V. The datasheet states this;
       for a slower supply hold EN low until VDD has settled.
     - Design bench ``ready`` at tt, ss_cold and ff_hot; ``startup`` prints ``ready_us``.
       A ramp of 200 us is not simulated.
   * - P2
     - major
     - A supply dip below the detector threshold resets the logic while the IF and LO are
       live; the new search would see them.
     - Not changed: DONE falls with the reset, and the datasheet asks the user to keep the
       IF and LO off while DONE is low, as at power-up. The detector has no hysteresis.
     - Not simulated.
   * - P3
     - major
     - READY was not fail-safe: both inputs of the gate that made it read "good" without
       current, so a node that started powered gave READY high with no reset edge.
     - READY comes from a capacitor that starts at 0 V and is charged only by the bias
       current while both inputs are good, through two kit inverters.
     - ``startup`` (EN tied to VDD, ramp from 0 V) at every corner; the logic bench's
       start-up case with Verilator's seeded random registers.
   * - P4
     - major
     - The 64-cycle limit against 280 clocks from ``hold`` to DONE.
     - The specification's limit is one search, as the plan counts it (51 clocks, from
       ``half`` rising to ``half`` falling); the whole calibration is printed apart.
     - ``cal`` prints ``cycles`` (largest of the four searches) and ``total_cycles``
       (READY or EN to DONE).
   * - P5
     - minor
     - At the lowest step one trim LSB is about 1.05 mV at the IF input, over the
       specification's "steps under 1 mV".
     - Not changed: the trim rows are set at the highest step, as the residual row, and
       the leakage that the lowest step's code leaves follows the branch current (half
       an LSB, 0.375 uA, about -68 dBm).
     - ``top`` prints ``lo_ft_step_dbm`` at the lowest step.
   * - P6
     - minor
     - The timing figures of the changed plan were wrong (today 177 clocks to DONE, not
       10.05 us; the new total 402 clocks with the release flops).
     - Corrected in *Calibration logic*.
     - ``cal`` ``total_cycles``.
   * - P7
     - minor
     - Two gain pins captured on different clock edges could select a third step for one
       clock with the IF and LO live.
     - ``gsel`` and the code change only when the synchronised pins have been equal on two
       consecutive clocks.
     - ``logic``: the twelve step changes with the two pins a clock apart.
   * - P8
     - minor
     - ``top`` checks the leakage after one step change only.
     - Not changed: the change to the lowest step, whose ladder DC differs most from the
       highest, is simulated on transistors; every other change is checked in the logic
       bench, where each selects its stored code.
     - ``top``, ``logic``.
   * - P9
     - minor
     - Stored codes are not tracked after DONE; a later supply or temperature move within
       range can raise the carrier leakage over -45 dBm.
     - The datasheet asks for EN low and high after any such move.
     - No CI bench.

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
