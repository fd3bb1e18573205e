LO feedthrough from the branch nodes
====================================

With the branch DC currents equal within 1.6 uA, the first whole-path transient (schematic,
tt, ideal bias currents) still gave -27.8 dBm of LO at RFOUT, where 1.6 uA alone accounts for
about 0.4 mV. The quad's common-source nodes a and b swing about 0.25 V peak to peak at twice
the LO frequency while the pairs cross over. Any difference between the admittances that
branch a and branch b present at 4.86 GHz turns that ripple into a differential current at
2f_LO, which the quad mixes down to f_LO. A bench with ideal current sinks in place of the
branches gave no LO at all, and 50 fF added to one node alone gave -20.5 dBm, so the term is
very sensitive. Making the branch-b cascode the same device as M5 did not reduce it; adding
capacitance to either node did not cancel it, so the imbalance is not a plain capacitance.
Raising the LO swing made it worse.

This term is not removed by the trim, which only nulls the DC difference. It is open: the
LO feedthrough rows stand in the pending list with their measured figures. The likely path
is the coupling of the ripple at X into the M3/M4 gate through Cgd of M3, which moves M4's
current and has no counterpart in branch a.
