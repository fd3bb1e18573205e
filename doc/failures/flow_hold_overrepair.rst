Hold repair filled the logic with delay cells
=============================================

The first run of the logic flow (``flow/run.py``, sources of ``sar`` with one search,
synthesis then with ``SYNTH_ARGS = -noabc``) closed with no violation, but the clock-tree
step found 64 endpoints short of hold and inserted 48 hold buffers, mostly
``dlygate4sd3_1``: 751 um2 of the 3493 um2 of cells (fill and tap cells aside). Hold slack
ended at 0.138 ns at the fast corner.

Cause: the SDC gave the clock one uncertainty of 0.25 ns for setup and hold alike, and the
flow's hold margin was 0.15 ns, so every register-to-register path needed 0.4 ns of hold
at the fast corner, where a flip-flop and one gate give about 0.37 ns. A hold check compares
one clock edge with itself, so the edge-to-edge jitter that the setup figure covers does
not belong in it.

Fix: uncertainty 0.25 ns for setup and 0.05 ns for hold, and a hold margin of 0.1 ns. The
next run, with the same synthesis, inserted no hold buffer: 2995 um2 of cells, hold slack
0.108 ns at the fast corner. With the stock synthesis settings of the document *Logic
flow*, the clock-tree step finds 8 endpoints short and inserts 2 hold buffers: 3072 um2 of
cells, hold slack 0.1145 ns at the fast corner, setup slack 37.2 ns at the slow one, no
violation.
