Trim step runs starting with S_az latched
=========================================

After the S_fb fix, the trim step bench at slow with mismatch (``signoff sim
signoff/oshtrim.toml step --corner slow``, schematic) gave 0.398 to 0.401 mV a step in five
samples and 0.366 and 0.433 mV in the sixth (seed 6).

Cause: the bench reads the first conversion of three runs from one DC point, and the AZ driver's
hold path is a latch. In the first half of reset its input is low and S_rst's gate is high, so
both states are DC solutions. In the code 0 run of that sample the solver found S_az closed, so
S_fb and S_az tied VOUT to VCM and pulled the VCM pin up by 1 mV, which had not fully recovered
by the end of the first reset. The other two runs started with S_az open. In operation the latch
is always clear at the reset edge, because S_rst's gate fell at the previous amplify edge, so
benches that read the third conversion do not see it.

Fix: the step bench holds S_az's gate low while the DC point is found (``.ic``). A ``.nodeset``
was tried first and did not survive gmin stepping. The same sample then gave 0.3992 and 0.3994 mV
in a private rerun of its deck.
