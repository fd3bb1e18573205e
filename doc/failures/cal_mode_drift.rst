Residual from the change of mode after the search
=================================================

The search compared the branch currents with the quad off and the sense mirror holding the
branch nodes a and b at about 1.02 V. In operation the quad holds them lower. In the first
``cal`` runs (schematic, tt, no mismatch) the branch difference was 22.9 uA before the
search and 4.75 uA after it, 2.6 mV at the IF input, although the direct and swapped
searches agreed within one LSB. Probing the branch devices showed that the branch-a current
rises by 4.0 uA and the branch-b current by 1.1 uA when the nodes fall from 1.02 V to
0.67 V.

A second part was transient. Releasing hold pulled both nodes through 0.4 V and back, the
coupling capacitor of the regulating amplifier carried the step onto the M3/M4 gate, and
the branch currents took about 1 us to return within 0.2 uA. The first ``cal`` bench read
the residual 350 ns after DONE and got 4.4 mV, so ``cal`` and ``top`` waited 1.15 us after
DONE, which a user who starts the LO on DONE does not.

The voltage of operation is not the static one either. With the LO running the quad
rectifies it and lifts its common-source nodes: at tt from 0.671 V to 0.865 V, with the
branch difference moving from 2.32 uA to 3.90 uA and settling within 50 ns of the LO start
(a bench of the path in operation, schematic, no mismatch). A quad alone on ideal branch
sinks gave a lift of 0.217 V at 300 uA a branch and 0.170 V at 900 uA, the same at the
three corners within 3 mV. A search at the static voltage would have left 1.6 uA (2 LSB)
at tt.

Fix:

- The sense reaches the branch nodes only through common-gate devices, each driven by an
  amplifier that holds its node at a target made before the search: the static voltage,
  sampled while the quad still holds the nodes, lifted by fractions of an nfet gate
  voltage and of VDD (see *Calibration blocks*).
- The sense connects 60 clocks before the quad is held, and the logic releases the quad
  four clocks before DONE while the sense still holds the nodes, so no node is left
  without a source and the quad bias is back by DONE.
- The hold cuts the quad gates from their coupling capacitors, so vlob is not loaded and
  the capacitors keep their bias through the search.

The V-to-I stage with the fully differential op-amp and the quad's floating capacitor
moved the branch voltages: with the ratios fitted before, the target was 6.9 mV below the
running branch voltage at tt, 6.1 mV below at ss_cold and 4.1 mV above at ff_hot (bench
``cal``, schematic, no mismatch). The ratios were fitted again to 0.43 and 0.091, which
leaves -3.9, +2.0 and +2.0 mV.

Result, with the LO and the IF started within 10 ns of DONE and the residual read from
50 ns after DONE (bench ``cal``, schematic): over 20 mismatch samples at ss_cold the
residual was 0.005 to 0.29 mV and no branch node left its voltage in operation by more
than 16.5 mV while the sense integrated; with no mismatch the residual was 0.011 mV at tt, 0.011 mV at
ss_cold and 0.043 mV at ff_hot. Closed.
