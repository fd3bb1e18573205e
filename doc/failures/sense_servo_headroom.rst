Sense servo without room at the low supply
==========================================

Each servo of the sense must hold the gate of its common-gate device at the branch
node plus that device's VGS at 550 uA, about 1.43 V at ss_cold. The pfet output stage of
the two-stage amplifier (16 um by 1 um) then sits at the edge of triode and the tails
(8 um by 1 um) lose their room under the input pair. Design bench ``calhead``
(benches/design/calreview.toml, schematic, no mismatch), over the 14 trials of the search:

- ss_cold: output pfets -6 to +6 mV of VDS - Vdsat, tails -52 to -49 mV; outputs 184 mV
  (``oa``) and 197 mV (``ob``) from VDD.
- ss 1.62 V 85 C: output pfets -218 to -180 mV, tails 7 to 15 mV, the amplifiers' input
  device on ``ts`` -5 and -1 mV, the common-gate device on ``sp`` -14 mV; outputs 88 and
  119 mV from VDD.

The plan's bar is 50 mV of VDS - Vdsat and 200 mV to a rail. The search still ends within
the residual row at ss_cold (bench ``cal``), because the loop gain left is still large.

What sets the gate level: the common-gate devices' body sits at VSS while their source
is the branch node, 0.76 V at ss_cold, so their threshold carries about 0.11 V of body
effect (an operating-point deck of the calibration state, ``ts`` held at 0.764 V,
schematic: VGS 0.720 V with the body at VSS, 0.612 V with it on the node).

Attempts, neither kept (ip/ is unchanged); each run is design bench ``calhead``,
schematic, no mismatch, over the 14 trials:

1. Each common-gate pair in an isolated p-well, switched to its branch node while held
   (2 um nfet) and to VSS in operation (20 um nfet), since a well on the node would put
   the off gates' accumulation capacitance on it; input pairs 16 um by 1 um in p-wells on
   their tails; bias diode 6 um, tails and second-stage loads 24 um, first-stage loads
   24 um, output pfets 48 um (all L 1 um, the stages' densities kept in ratio).
   ss_cold: output pfets 167 to 185 mV, tails 35 to 41 mV, the common-gate device on
   ``sp`` (swapped) -2.1 mV, ``oa``/``ob`` 278/300 mV from VDD. ss 1.62 V 85 C: output
   pfets 10 (swapped) to 78 mV, tails 146 to 161 mV, common-gate device on ``sp`` -78.0 mV,
   ``oa`` 145 mV from VDD in the swapped search. The clamp on ``sp`` shares the lowered
   gate but kept its own body effect, so it now holds ``sp`` closer to the branch node.
2. As 1, with the clamps in the same wells and 90 um wide, bias diode 8 um, tails and
   loads 32 um, output pfets 64 um. ss_cold: tails 34 to 41 mV, common-gate device on
   ``sp`` 45.5 mV, output pfets above 120 mV, ``oa``/``ob`` 297/304 mV from VDD. ss 1.62 V
   85 C: output pfets 84 to 109 mV, common-gate device on ``sp`` 7.1 mV, ``oa``/``ob``
   211/227 mV from VDD, tails above 120 mV.

The body switch takes the servo outputs within the 200 mV bar at both corners. Two
margins stay short: the tails at ss_cold (34 mV; a lower tail density moved them by less
than 1 mV, since the tail node falls with the input pair's gate voltage), and the
common-gate device on ``sp`` in the swapped search, whose drain follows ``sp`` down to
the clamp level on large trials. Neither attempt has a stability, ``cal`` or mismatch run.
Every isolated p-well needs deep n-well in the drawn block.

3. Not kept. The four common-gate devices and the two clamps as the kit's native nfet
   (3.3 V oxide, 10 um fingers at L 0.5, the model's only wide bin), whose gate sits within
   0.1 V of the branch node at 550 uA (VGS 0.04 V at ss, -20 C against 0.75 V for the lvt
   device with its body at VSS, an operating-point deck of one device), so the servo
   outputs sit near mid-rail; the amplifiers' first stage an lvt pfet input pair (32 um by
   1 um, each pair on its own well at its tail) with nfet mirror loads, the second stage an
   nfet with a pfet load biased from ``nb`` through a pfet diode; 8 um lvt nfet gate
   switches; clamps of 200 um; the target capacitors refitted to the same node voltage
   (XCS 23.7, XCN 16.94, XCV 5.85 um a side), since the pfet input gates on ``ts`` move
   the lift.

   - ``calhead`` (``signoff sim -j 1 --corner X benches/design/calreview.toml calhead``,
     schematic sense, no mismatch): ss_cold least VDS - Vdsat 78.8 mV (common-gate device
     on ``sp``, swapped), tails 105 to 110 mV, ``oa``/``ob`` 862/872 mV from VDD; ss 1.62 V
     85 C least 64.3 mV, tails 117 to 123 mV, ``oa``/``ob`` 817/816 mV from VDD. Every bar met.
   - ``cal`` with mismatch (``signoff sim -j 1 --corner X --samples 5 signoff/dobgain.toml
     cal``, extracted core): ss_cold and ff_hot meet every row (hold 15.8 mV at worst); tt
     (``-j 2``) misses search_hold_b at 24.6 mV in sample 2 (row 20 mV), the other rows met.
     At L 0.5 the native device's drain moves its source by 0.13 of a step of ``sp`` with
     the servo cut (gds/gm at ss_cold in the calibration state), against 0.02 for the lvt
     device of L 0.25, so a trial moves the node further before the servo takes it out.
   - ``cal`` at the crossings (``--samples 0 benches/design/calreview.toml``): ss 1.62 V 85 C
     hold 11.3 mV on both nodes, residual 0.18 mV; ss 1.98 V -20 C residual 0.059 mV.
   - ``ifbw`` at ss_cold, extracted: branch balance 0.818 dB, bandwidth 150.3 MHz (153 MHz
     with the lvt sense), so the native devices' larger junctions on ``a`` and ``b`` cost
     little in operation.

   Not kept, because of the hold miss at tt; the next step is a shorter native device or
   a cascode on ``sp`` and ``sn`` that keeps the drain swing off the branch node.

Fix: not made yet; three attempts recorded.
