T coupled to bit 0's line
=========================

The first drawn trim cell brought T from the bridge to the reset switch XSt on Metal4 at 0.6 um
below bit 0's jog, over about 6 um. The C extraction of the cell alone
(``signoff extract signoff/blk.toml trim`` in a scratch project, extracted, C only) gave 2.40 fF
between T and B0, against 0.39 fF for the capacitor array without the row. A capacitance from T
to a bit line steps with that bit, so bit 0 weighed about 1.4 units instead of 1.

Fix: T now runs east at 3.4 um below the bit lines' ends, north of the bridge, and climbs to XSt
east of bit 0's landing. The same extraction gives 0.60 fF between T and B0. DRC and LVS of the
cell still pass (``signoff run signoff/blk.toml --only drc,lvs``).
