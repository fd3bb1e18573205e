Sense switches leaking into the branch nodes
============================================

With ``hold`` = 0 the released nodes ``sp`` and ``sn`` float up to about VDD - 0.1 V, so
each PMOS switch sits with its gate at VDD, its source near VDD and its drain on a branch
node at 0.75 V. The first sense used lvt PMOS switches (80 um by 0.35 um); a leakage bench
(schematic, ff_hot, branch nodes held at 0.75 V) measured 1.6 uA into each of ``a`` and
``b``. A regular-VT PMOS of 0.15 um still leaked 0.58 uA: that length falls in the kit's
short-channel bin, whose threshold drops under drain bias at 85 C.

Fix: regular-VT PMOS at 0.2 um in each transmission gate, with an lvt NMOS that carries the
current at ss_cold, where the PMOS is nearly off. Design bench ``sense`` gave 0.66 nA at ff_hot.
