Loop cuts missed on the merged extraction
=========================================

``stab`` stopped on the extracted V-to-I stage (``signoff sim -j 2 signoff/dobgain.toml
stab --corner tt``): first ``ssf loop at step 3 has no unity-gain crossing``, then ``no
gate terminal on net X``. It cuts each loop by moving the terminals that a rule picks on
a net, and it picks a source by its position in the line. ``merge_fingers.py`` wrote the
drain and source of each merged device in name order, so the follower ``xssf.XM1`` stood
as ``ssfo ifg xssf_nd``: only its body moved, and the loop was never opened. The
extraction also writes the stage's net ``X`` as ``x``, which a lookup by name misses.

Fix: a merged device that takes a schematic device's name also takes its drain and
source order, the junction areas with them, and each net of the cell's own level takes
the schematic's spelling (``X``). ``stab`` runs on the extracted stage, within 2.7 deg of
the schematic on every loop but the op-amp's common mode (59.4 against 65.4 deg, limit
45). ``tests/test_merge_fingers.py`` checks both.
