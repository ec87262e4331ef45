Reverse-order pedestal moved by the trim and reset capacitor
============================================================

With the first version of the new reset sequence the pedestal bench at tt (``signoff sim
signoff/oshtrim.toml pedestal --corner tt``, schematic) gave 0.487 mV in the design order but
-32.6 mV with S_az forced open 300 ns early, against -0.17 mV before.

Cause: the trim and Cfix step and the closing of S_fb were keyed to S_az's gate alone, which in
normal operation falls only once S_rst is off. With S_az forced open early they followed
RST's falling edge at once, while S_rst was still closed, so the Cfix step was lost through
S_rst and S_fb shorted Cf. After both were made to wait for S_rst's gate as well, the bench gave
-5.4 mV, because the reset Miller capacitor, then switched by the diode's steering signal, still
left the op-amp while S_rst was opening.

Fix: STEPB is the OR of RST, S_az's gate and S_rst's gate, and it also switches the reset Miller
capacitor. After the amplify edge S_fb's driver is enabled only with STEP (see the note on S_fb
held open in the first half of reset for the gate that first did this). In the design order
nothing changes, because S_az's gate falls last.
