Sampled noise over 0.5 mV with the first op-amp split
=====================================================

With 8 tail units, 20 second-stage units, a 1.5 pF Miller capacitor and ten times that switched in
for reset, the noise estimate at tt came to 0.52 mV (private runs of the noise deck,
schematic), against a limit of 0.5 mV.

Cause: two terms dominate. The op-amp noise that the reset samples falls only slowly as the reset
capacitor grows, because S_rst's own noise and the second stage's noise reach X through S_rst
between the reset loop's crossing and the corner of S_rst with X, a few MHz higher. The held output carries
the first stage's noise times the noise gain of 8.9 up to the amplify crossing.

Fix: 12 tail units and 15 in the second stage, with a 2.17 pF Miller capacitor (beta*GBW of
1.41 MHz at slow in the loop bench) and a 29.4 pF reset capacitor, about 14 times rather than 10.
The noise bench at tt then gives 0.494 mV, close to the limit. The cost is the slew rate: a large
step gives 3.6 V/us at tt but 2.4 V/us at slow, below the 3 V/us of the plan. The settling work later moved to 18 tail units, 1.35 pF and
38.4 pF (see the note on amplify settling at the slow corner), and the noise bench then gave
0.484 mV at tt.
