S_fb closing before S_az opens at slow
======================================

Saved gate voltages from the settle bench at slow (private copy of the bench with saved nodes,
schematic) showed S_fb's gate at half supply 125 ns after the amplify edge and S_az's gate at half
supply only at 146 ns, so both switches were closed together for about 20 ns and VOUT was tied to
VCM through them. At tt and fast S_az opened first, about 20 and 30 ns ahead.

Cause: S_az's driver waits until S_rst's gate is near 0.5 V and then charges its 80 fF delay node
through the long wait device. At 1.08 V and -20 C that device is barely on, while S_fb's closing
delay hardly grows at slow.

Fix: the S_az driver's delay capacitor is 10 fF. S_az's gate now falls at about 118 ns at slow,
77 ns at tt and 50 ns at fast, each ahead of S_fb's gate (125, 114 and 94 ns). The pedestal bench
gave 0.56, 0.52 and -0.43 mV at slow, tt and fast afterwards (``signoff sim``, schematic), against
0.54, 0.62 and 0.05 mV before the op-amp and driver changes of the settling work.
