Mirror dummy lost to a repeated name
====================================

The follower's PMOS mirror came out with one dummy instead of two, and its extracted
netlist held a floating metal1 net at the left end of the top row. Both mirror rows
named their devices by position, so the first device of each row was ``dummy_0.0``.
Given the name of an instance that exists, ``magic::gencell`` redraws that instance,
and the placement procedure then deleted it as its scratch copy. LVS drops shorted
dummies, so it still matched, and DRC was clean.

Fix: the generator runs under a scratch name of its own, once for each set of
parameters, and each row names its devices with its own prefix and index. The
extracted netlist has both dummies of each mirror and no floating net.
