Amplify settling at the slow corner
===================================

The settling row asks for VOUT within 0.25 mV of its final value 1.5 us after the amplifying-phase
edge, at slow and -20 C. Each attempt below names its run (``signoff sim signoff/oshtrim.toml
settle``, schematic).

Attempt 1. The first op-amp took its second-stage current from the shared PB line, and the output
swing coupled back into the front end's mirrors (see the note on the held output drifting with the
shared bias). The settle bench gave 3.31 us at tt and 3.29 us at slow. The op-amp now derives a
gate line of its own, and the bench gave 1.74 us at tt and 2.24 us at slow.

Attempt 2. S_fb's closing delay was 170 ns at tt and the diode stepped only once S_fb had closed.
The closing delay was cut to about 100 ns, still after S_az opens, and the diode now steps as soon
as S_az's gate falls, since the charge on X is fixed once S_rst is open. The bench gave 1.67 us at
tt and 2.16 us at slow.

What is left at slow: about 150 ns pass before the diode steps and S_fb closes, and the output
then settles with a time constant near 0.28 us, with X tracking D. The diode node alone, 27 kOhm at
one unit against Cin, would give about 0.11 us, so the amplifier's loop is the slower of the two.

Attempt 3. The bench gave 2.24 us at slow at the start of this attempt. Saved nodes showed two
causes. After the diode steps, X dips by about 25 mV and D can only finish its own relaxation
through Cin once X is back at VCM, so the slow mode's time constant is roughly D's and the loop's
added together. With the diode node as it is, only a faster loop shortens it. And at slow S_az's gate fell at 146 ns, about 20 ns
after S_fb had closed, so the diode stepped late and the order S_az open, then S_fb closed, did
not hold at slow (at tt and fast it did).

The changes, each tried in private runs of the settle, loop and noise benches (schematic) before
the next:

=============================================  ==========  =========  =============
Op-amp and driver                              settle, us  noise, mV  least PM, deg
=============================================  ==========  =========  =============
Start of attempt                               2.24        0.494      80
Tail 12 to 18 units                            1.91        0.494      77
Cc 2.17 to 1.6 pF                              1.68        0.507      77
Cx 29.4 to 38.4 pF, Rz about 4.2 to 5.8 kOhm   1.69        0.491      95
S_az driver delay 80f to 30f                   1.67        0.491      95
Pair 10u/1u x 6 to 10u/0.5u x 12 a side        1.53        0.475      97
Cc 1.35 pF                                     1.46        0.482      94
S_az driver delay 10f                          1.42        0.482      94
Pair x 16 a side, mirror loads 8u to 12u wide  1.40        0.484      95
=============================================  ==========  =========  =============

The 0.5 um pair runs deeper in weak inversion, gm/Id 28.5 /V against 21 /V at tt, so it gave the
loop about a third more gm for the same current. A shorter Rz
(2.6 kOhm) raised the sampled noise to 0.538 mV, because Rz with Cx also sets the reset
loop's zero. The wider mirror loads brought A0 at fast back to 77.6 dB from 73.5 dB. With the S_az
driver's delay capacitor at 10 fF instead of the 80 fF default, S_az's gate falls at about 118 ns at
slow and S_fb's gate rises at about 125 ns, so the order holds again at slow.

Two variants were dropped. Switching Cx from O1 instead of from the node between Rz and Cc cut the
reset loop's phase margin to 32 degrees and raised the reset noise to 0.71 mV. Steering the diode
with S_rst's gate instead of S_az's gave 1.71 us against 1.69 us and moved the held output by
0.5 mV, so S_rst was not yet far enough off when its gate crossed the OR gate's threshold.

Result (``signoff sim`` at the named corner, schematic): settle 1.40 us at slow and 1.04 us at tt,
phase margin 96.4, 95.2 and 97.1 degrees at tt, slow and fast, noise 0.484 mV at tt, pedestal
0.52 mV at tt, chain error -0.53 mV and supply current 46.2 uA at tt. The op-amp now draws about
35 uA at tt, above the plan's 29 uA, and Cx is about 28 times Cc rather than 10.
