Op-amp gain short of 74 dB without a cascode
============================================

The first op-amp, a plain two-stage Miller amplifier with NMOS 4u/2u loads and a second stage of
five such units, reached only 57 to 61 dB of open-loop gain in private runs at tt, slow and fast
(private ngspice runs of the schematic, unity feedback broken through a source-driven DC path).

Cause: the kit's lv NMOS gives a gm/gds of about 40 at most near 0.3 V of drain voltage, and a
longer channel hardly helps (16u/16u still gave about 50), so each NMOS-loaded stage stops near
32 dB.

Fix: the second stage now has an NMOS cascode, biased from one PB unit through a stacked replica
so that OC sits near 0.13 V. With 4u/4u mirror loads the loop bench then gave 84.7 dB at tt but
69.5 dB at fast, where the first stage dropped to about 22 dB because O1, at the second stage's
Vgs, sat only 0.23 V above VSS against 0.40 V on the loads' gates. Wider 8u/4u loads bring N1 down
to 0.29 V at fast, and the loop bench gives 83.5 dB at tt, 84.5 dB at slow and 76.1 dB at fast at
the held output level. The settling work later raised the tail current and widened the loads to
12u/4u, and the full sign-off run gave 84.8, 85.9 and 77.6 dB.
