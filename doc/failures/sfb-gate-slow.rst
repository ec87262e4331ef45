S_fb too resistive at the slow corner
=====================================

The first run of the switch bench (``signoff sim`` at slow, schematic) gave ``fb_max_kohm = 79.1``
for S_fb with the core's NMOS 1u and PMOS 2u, against the 10 kOhm that the plan allows. The same
bench gave 5.02 kOhm at tt and 1.71 kOhm at fast, so only the slow corner misses.

Cause: at 1.08 V, ss and -20 C the worst point is near 0.54 V, where each device has only about
0.54 V of gate drive against a threshold close to that, and the PMOS, with its well at VDD, carries
body effect on top. Both conduct in weak inversion there. The narrow devices are also weaker than
their width suggests, so the resistance falls faster than 1/W as they widen.

Fix: the core now uses NMOS 6u with PMOS 12u and the PMOS well at VDD, which the private sweeps
of the gate alone at slow put at 7.6 kOhm. NMOS 3u with PMOS 6u and the PMOS well tied to its VOUT
side gave 6.8 kOhm, and NMOS 5u with PMOS 10u gave 9.7 kOhm, too close to the limit. A PMOS wider
than about 12 um a finger reads weaker per micron in the kit's model (a 32 um PMOS made the gate
worse, not better), so the PMOS is drawn as fingers of at most 12 um. The switch bench at slow is
rerun in the full sign-off run.
