Extracted V-to-I stage over the gain bench's allowance
======================================================

With ``vtoi`` simulated from its extraction, the gain bench at tt took 20.9 minutes and
stopped at its 20-minute allowance; on the schematic it takes about 7. Magic writes
every finger as a device of its own: the flat ``vtoi`` held 389 MOS devices where the
schematic has 80, each with its own model evaluation at every time step of a 2.43 GHz
transient.

Fix: ``make merged`` extracts ``vtoi`` and the quad and writes each set of parallel
fingers (same nets, w and l; drain and source in either order) as one device with
m = N and mult = N, its junction areas the mean of the fingers', so that m = N keeps
their total. ``vtoi`` becomes 80 MOS devices and the quad 6. The sign-off checks that
the merged netlist still matches the schematic. With the quad's earlier 4 pF capacitor,
the gain bench at tt gave a conversion gain of -1.9176 dB on the finger-by-finger
extraction and on the merged one, in 20.9 and 6.9 minutes. On this revision it takes
8.6 minutes on the merged extraction against 7.1 on the schematic (see the core
layout's section on the main benches).

With one search a gain step the calibration runs 20 us before DONE, twice as long as with
one search, and the ``top`` bench with its step change took 1709 s at tt and 1742 s at ff_hot
(trtol 0.05, sparse solver; ``signoff sim``, four other runs on the machine), which put the
main configuration's 18 ``top`` runs alone over 500 CPU-minutes. Run by hand on the same
decks, KLU with trtol 0.3 (the ``cal`` bench's) took 795 and 829 s and moved the gain by
0.04 and 0.06 dB, the LO feedthrough by 0.5 and 0.1 dB and the LO at the lowest step by
0.02 and 0.12 dB. ``cal`` at ff_hot with KLU took 561 s against 659 s with the same residual
to 0.2 uV. With KLU, the CI run of aabca20 lost two mismatch runs to "Timestep too small"
during the search (``cal`` ss_cold sample 6 at 14.0 us, ``top`` tt sample 1 at 17.1 us);
the same ``cal`` deck without KLU ran through (residual 0.21 mV, 814 s). KLU was removed
again; ``top`` keeps trtol 0.3. The calibration benches
also stop a fixed time after DONE (design note: Delay line in the benches stopped the
transient), so no run simulates the LO longer than its windows need.
