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
