Op-amp gain short of 74 dB without a cascode
============================================

The first op-amp, a plain two-stage Miller amplifier with NMOS 4u/2u loads and a second stage of
five such units, reached only 57 to 61 dB of open-loop gain in private runs at tt, slow and fast
(ngspice in the B run folder, unity feedback broken through a source-driven DC path).

Cause: the kit's lv NMOS gives a gm/gds of about 40 at most near 0.3 V of drain voltage, and a
longer channel hardly helps (16u/16u still gave about 50), so each NMOS-loaded stage stops near
32 dB.

Fix: the second stage now has an NMOS cascode, biased from one PB unit through a stacked replica
so that OC sits near 0.13 V. The loop bench gives 84.7 dB at tt and 85.8 dB at slow at the held
output level. At fast it gives 69.7 dB, still short of 74 dB, because OC rises to about 0.25 V
there and the first-stage mirror output sits low.
