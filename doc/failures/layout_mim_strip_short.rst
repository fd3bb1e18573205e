g5 shorted to VSS over a capacitor's contact strip
==================================================

The first drawn ``mixin`` failed LVS with ``g5`` and ``VSS`` on one net (``signoff
extract``, ``mixin``). The g5 wire reached the top plate of the dummy load ``XCD`` on
metal4 from the right, and the kit's MIM generator brings the bottom plate up to metal4
in a strip along the capacitor's right edge, so the wire crossed the strip. Magic's DRC
sees nothing wrong there, since both shapes are metal4 of one polygon.

Fix: every capacitor is turned so that its strip faces away from the wire to its top
plate (``XCD``, ``XCX``, ``XCG`` and the ladder's ``CF`` are turned by 180 degrees), and
its bottom plate is reached by via2 in the plate's margin on the strip side. The mixer
then matches its schematic.
