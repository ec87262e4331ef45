Reset Miller capacitor switched from O1
=======================================

To keep Rz's noise out of the reset sample, the reset Miller capacitor's switch was moved from the
node between Rz and Cc to O1 in a private copy of the op-amp. The loop bench (private run,
schematic) then gave a reset-loop phase margin of 32 to 34 degrees at every corner, and the noise
bench at tt gave 0.71 mV for the reset term and 0.79 mV in all.

Cause: in reset, Rz with the large capacitor places the zero that offsets the pole of S_rst's
resistance against the capacitance on X. Without Rz in that branch the zero is gone, and the peaking
of the reset loop raised the noise more than Rz had added.

Fix: the switch stays on the Rz side. A longer Rz (22 um, about 5.8 kOhm) lowered the reset noise
instead, and a shorter one (10 um) raised it.
