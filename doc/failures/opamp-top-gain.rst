Op-amp gain at the top of the output window
===========================================

The architecture asks for an output from 0.28 to 0.90 V at 1.08 V and 110 C with an open-loop gain
of at least 74 dB. With the output held at 0.90 V the loop bench (``signoff sim
signoff/oshtrim.toml loop --corner slow,fast --at temp=110 --at vdd=1.08``, schematic) gives 54.8
dB at ss and 48.4 dB at ff, and 66.0 and 59.7 dB at the held level near 0.85 V. With beta near 0.11
a gain of 60 dB leaves about 0.9% of gain error, several degrees at 110 C.

Cause: both stages run out of headroom. The second stage's source units (5u/5u at about 1.3 uA)
have 0.18 V across them against a PSP vdss of 0.22 V at ff, so they sit in triode
(``sat_top_mv`` is -37 mV at ff and -25 mV at ss). The first stage's mirror output sits at the
second stage's Vgs, 0.21 V at ff, just at its own vdss. A lower vdss needs weak inversion,
which raises the units' gm/Id from about 11 to 20 /V or more at tt, and in reset their noise
reaches X through S_rst, so the sampled noise goes over 0.5 mV.

Attempts, each with private runs of the loop deck at ss and ff, 110 C, 1.08 V and of the noise deck
at tt (schematic):

1. Source units of 40u/2u in four fingers, second-stage NMOS 2 x 6u/2u, 2 x 12u/8u mirror loads,
   with a 4 x 5u/0.13u cascoded input pair: 72.5 dB at ss and 69.0 dB at ff, noise 0.74 mV. The
   same second stage around the landed 16-finger pair gave 0.569 mV.
2. Source units of 10u/5u, with the 6 x 10u/0.35u pair: 62.0 and 52.4 dB, noise 0.495 mV.
3. Source units of 40u/4u in four fingers, with the landed 6 x 10u/0.4u pair: 69.7 and 65.4 dB
   (75.4 and 71.3 dB at the held level), noise 0.507 mV.

None is kept. What is left is more second-stage current, which the supply row (48.2 uA of 50 uA
at tt) does not allow, or an output stage whose noise in reset does not reach X. The row stays on
the pending list.
