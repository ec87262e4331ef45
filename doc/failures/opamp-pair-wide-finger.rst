Tail out of headroom with a wide single-finger input pair
=========================================================

With the input pair drawn as one 60 um finger a side, TAIL sat at 0.95 V at slow, leaving the tail
units 0.13 V at 1.08 V. A 40 um finger gave 0.91 V. The runs were private ngspice operating points
of the schematic.

Cause: in the kit's PMOS model a wide finger has a higher threshold at the same current density.
At slow and -20 C and 1 uA per 5 um, a 40 um finger needs 0.65 V of gate drive against 0.51 V for
a 10 um finger.

Fix: six fingers of 10u/1u a side, repeated instances. TAIL is then 0.77 V at slow.
