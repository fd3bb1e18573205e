Op-amp nets shorted where two routes crossed on one metal
=========================================================

The first drawn ``opamp`` failed LVS twice (``signoff extract``, ``opamp``). First,
``outp`` and ``outn`` were one net: outp went down to its Miller capacitor's bottom plate
on metal2 and crossed the metal2 track that brings outn from its resistor. Second,
``vcmf`` and ``cms`` were one net: the via stack that lands vcmf on the common-mode
pair's near gate line sat on the metal2 jumper that takes MC1's lower gate contact to
the far (cms) line. Neither shows in Magic's DRC, since each pair of shapes merges into
one legal polygon.

Fix: outp's metal3 riser runs on down onto ``XCCP``'s bottom plate, which is metal3
itself, so no metal2 wire crosses the outn track; vcmf lands on MC2's own gate stub,
clear of MC1's jumper.
