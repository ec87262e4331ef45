Trim step bench with a crude amplifier
======================================

The first private run of the trim step, in a CDS stage built around a two-stage kit-MOS
amplifier before spice/opamp.spice existed (schematic, typical), held VOUT at the supply. After
that was fixed, the step per LSB read 0.35 to 1.12 mV depending on the code.

Cause: the input pair was wired with the non-inverting input on the output side of the mirror,
so the loop had positive feedback. The second problem was speed. With a feedback factor of about
0.1 in amplify, the amplifier's closed-loop time constant was about 0.5 us, so VOUT 1.8 us after
the edge was still a few percent short of its final value, and the code-dependent VCM kick (see
the note on negative trim codes) added to that.

Fix: the pair's gates were swapped and the amplify phase was stretched to 10 us, which gave 0.396
mV at every code. Once spice/opamp.spice existed the same deck ran with it, and read 0.400 to
0.401 mV a step at codes -32, -1, +1 and +31 after 5.8 us.
