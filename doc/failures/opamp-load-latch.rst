Op-amp latched with long mirror loads
=====================================

With NMOS 2u/8u mirror loads, chosen for their low gm, the loop bench at fast found an operating
point with OUT and X near 0 V, TAIL only 7 mV above N1 and O1 at 0.62 V (private ngspice run of the
loop deck at fast, schematic). The phase margin of the reset configuration then could not be
measured.

Cause: with INN near 0 V the whole tail current goes to M1, and a 2u/8u load needs about 0.69 V
for it at fast. N1 rises to TAIL, M1 drops out of saturation and M2 takes the current instead, so
O1 rises, the second stage pulls OUT down and the feedback through S_rst holds INN low. The state
is consistent, so the solver and a supply ramp can both land in it.

Fix: wider loads, 4u/4u and now 8u/4u, which carry the full tail current with N1 well below
TAIL. With 8u/4u N1 sits at 0.29 V at fast in unity feedback, and the loop bench converges at all
three corners. The loads' extra gm costs about 1% of sampled noise.
