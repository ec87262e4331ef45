Loop bench operating point with the 0.5 um input pair
=====================================================

With the input pair at 0.5 um length, the loop bench at tt (private run, schematic) stopped with
"Transient op failed, timestep too small" after gmin and source stepping had failed, while slow and
fast ran through.

Cause: the amplify configuration holds X through a 1 GH inductor and a behavioural source from
VOUT, so the whole op-amp sits inside a DC loop with a gain near 85 dB, and the solver found no
path from its starting point.

Fix: the bench sets nodesets on TAIL, N1 and O1 of both op-amps (0.75, 0.3 and 0.28 V). The bench
then ran at tt, slow and fast, and the crossings and margins at slow and fast came out as before.
