Mismatch runs stopped on the diode's time step
==============================================

The first offset run at tt (``signoff sim`` of the offset bench, 30 fixed-seed mismatch samples,
schematic) lost 7 to 18 of its samples, depending on the solver options, to "Timestep too small"
with npn13G2 named as the trouble. The stop came between the end of reset and the start of
amplify, often while no node was moving, and a sample that failed ran through once any value in
the deck changed slightly.

Cause: the time-step control rejects steps on the VBIC model's small internal charges (its
quasi-saturation charge is 1e-18 C), whose local truncation error is judged against a charge
tolerance of 1e-14 C by default. Turning off the diode's self-heating, a 20 Ohm base resistance,
method=trap, itl4=200, rshunt=1e12 and a 10 ns maximum step were each tried on the same 30
samples, with a private stand-in for the op-amp, and each still lost 7 to 18 of them. A charge
tolerance of 1e-18 C brought the loss down to one.

Fix: the configuration's solver options are now method=gear, reltol=1e-4, chgtol=1e-18 and
abstol=1e-14, all tighter than before. The same 30 samples then all ran, with an offset sigma of
0.80 mV, with the op-amp of that day. The runs take about 10% longer.
