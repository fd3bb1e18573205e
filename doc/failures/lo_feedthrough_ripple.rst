LO feedthrough from the branch nodes
====================================

With the branch DC currents equal within 1.6 uA, the first whole-path transient (schematic,
tt, ideal bias currents) still gave -27.8 dBm of LO at RFOUT, where 1.6 uA alone accounts for
about 0.4 mV. The quad's common-source nodes a and b swing about 0.25 V peak to peak at twice
the LO frequency while the pairs cross over. Any difference between the admittances that
branch a and branch b present at 4.86 GHz turns that ripple into a differential current at
2f_LO, which the quad mixes down to f_LO. A bench with ideal current sinks in place of the
branches gave no LO at all, and 50 fF added to one node alone gave -20.5 dBm, so the term is
very sensitive. Making the branch-b cascode the same device as M5 did not reduce it; adding 20 fF of
capacitance to either node did not cancel it, so the imbalance is not a plain capacitance.
Raising the LO swing made it worse.

The trim cannot remove this term, which the DC search never sees. With the branch DC
currents balanced by an injected current, the same bench still gave -28.4 dBm, and a 2 pF
capacitor on the M3/M4 gate did not change it, so the path is not the gate of the mirror.

Fix: a 1 pF MIM capacitor from each common-source node to ground inside the quad. The
ripple falls by more than an order of magnitude, and with the branches balanced the LO at
RFOUT fell from -28.4 dBm to -58.5 dBm; a 1 % mismatch between the two capacitors gives
-56.4 dBm. The conversion gain rose by 1.4 dB in the same run, because the crossover no longer
starves the branches.
