Held output drifting with the shared bias
=========================================

The settle bench at slow (``signoff sim`` at slow, schematic) gave 3.29 us. The held output rose
0.8 mV above its final value by 4.2 us and then crept down for the rest of the hold phase, while D
rose by 0.1 mV over the same time.

Cause: the second stage's 16 source units had their gates on the shared PB and their drains on
OUT. OUT rises 0.36 V at the amplify edge, and the units' gate-drain overlap (about 2.5 fF each)
puts about 14 fC onto PB, about 2 mV across its 7 pF or so. That cuts every mirror current by
about 2%, the diode's included, until the bias recovers over microseconds. A private run with the
op-amp on a bias block of its own settled without the drift.

Fix: the second-stage units now take their gate from a local PMOS unit fed by a replica of the
cascode bias, with 9.4 pF on that node to keep its noise out of the reset sample. The settle bench
at slow then gives 2.24 us with no drift. What is left above 1.5 us is D itself, which settles with
a time constant near 0.3 us after the 8x to 1x step.

A private settle deck with the local gate's capacitor at 9.6 pF stopped at 2.014 us with a
timestep too small in the front end's npn13G2, while 9.4 pF or a 1 fF change elsewhere ran through.
That deck still had the older solver options, without the charge tolerance that the configuration
now sets for the diode's time step.
