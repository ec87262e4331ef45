Held output drifting with the input pair's gate current
=======================================================

The settle bench at fast (``signoff sim signoff/oshtrim.toml settle --corner fast``, schematic)
gave a settling time of 3.33 us, and VOUT fell by 0.93 mV between 1.5 us after the amplify edge
and HOLD's fall.

Cause: X floats through amplify and hold, and the op-amp's inverting input sits on it. A private
copy of the settle deck at fast that saved each device's gate current (schematic) read 11.9 pA a
finger out of the sixteen 10u/0.5u fingers of the pair, 190 pA in all, almost all of it the
tunnelling from the source overlap (``igs``). S_rst adds 2.0 pA of junction current and takes
back 1.3 pA through its gate. At 0.54 pF of Cf plus Cg that is 0.35 mV/us, which accounts for
the drift. At tt the same fingers leak 2.6 pA each.

The overlap current scales with the width on X and rises with Vsg, so a narrow pair in strong
inversion leaks more per micron than a wide one. Shrinking the pair costs noise. The noise bench
adds the op-amp's noise sampled at the end of reset and its noise in hold as independent terms,
flicker included, and even a correct sum would only cancel the flicker below about 30 kHz, since
the two samples are 4 us apart. With fewer fingers, pair flicker grows from 6% to 23% of the reset
term. Private runs of the noise deck at tt and of the settle deck at slow and fast, each with a
changed op-amp (schematic):

=======================================================  =========  ==============  ==============
Input pair a side                                        noise, mV  settle slow,    move at fast,
                                                                    us              mV
=======================================================  =========  ==============  ==============
16 x 10u/0.5u, wells on VDD (as landed)                  0.484      1.39            -0.93
4 x 8u/0.5u with PMOS cascodes, wells on VDD             0.517                      -0.40
16 x 10u/0.5u, wells on TAIL                             0.480                      -0.49
8 x 10u/0.5u, wells on TAIL                              0.485                      -0.29
6 x 10u/0.5u, wells on TAIL                              0.490      1.49            -0.23
4 x 10u/0.5u, wells on TAIL                              0.499      1.54            -0.17
6 x 10u/0.4u, wells on TAIL, 21 tail units, 20u loads    0.491      1.42            -0.18
=======================================================  =========  ==============  ==============

The wells on TAIL take the body effect off the threshold, which lowers Vsg by 0.08 to 0.1 V and the
tunnelling by about a quarter at the same width. The cascodes, with their gates on INP, kept the
first stage's gain with 0.13 um pairs but added noise of their own.

Fix: six 10u/0.4u fingers a side with their wells on TAIL, 21 tail units instead of 18 to win back
the pair's gm, 20u/4u mirror loads so that the mirror output stays saturated at fast with the
narrower pair, 14 second-stage units instead of 15, and Cc of 1.27 pF. ``signoff sim`` of the
settle bench then gave a move of -0.015, +0.141 and -0.180 mV at tt, slow and fast, and settling of
1.09, 1.39 and 0.82 us. The pair leaks 7.0 pA a finger at fast, 42 pA in all (private run as
above). The crossings gave +0.232 mV at ss, 110 C and 1.08 V, -0.141 mV at ff, 110 C and 1.08 V and
-0.127 mV at ff, -20 C and 1.32 V. At ss and 110 C the move is the tail of settling, since the
output step there is half as large again as at -20 C. The noise bench gave 0.4935 mV at tt, the
loop bench a phase margin of 74 degrees or more at every corner and crossing and A0 of 81.9, 83.1
and 76.7 dB at tt, slow and fast, the pedestal bench 0.70, 0.60 and 0.62 mV at tt, slow and fast,
and the chain bench 48.2 uA at tt, all with ``signoff sim`` on the schematic.
