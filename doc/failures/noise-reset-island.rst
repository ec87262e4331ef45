Reset noise read from the X node alone
======================================

The first noise run took the op-amp noise at the end of reset as the noise voltage on X, scaled by
(Cin + Cf + Cpar)/Cf. It gave about 150 uV rms on X at tt, three quarters of the power above 100 MHz, so the term
alone came to about 1.3 mV at VOUT (private ngspice run, schematic).

Cause: above about 10 MHz the diode's 3.3 kOhm and S_az no longer hold D and Y, so D, Y and X move
together. That moves X without moving any charge onto the island, and the charge is what the open
switch keeps.

Fix: the noise bench now takes the island's charge as a step at VOUT, Y - gx X + gd D + kb VCM,
with gx and gd measured in the same run. Its high-frequency part then falls away, and what is left
below 100 MHz is the op-amp, S_rst and S_az.
