Sampled noise with the macro's own load on the bias
===================================================

The noise bench used to feed all six configurations from one bias, so PB carried six op-amps and
two front ends, about 134 unit gates against about 30 in the macro, and NB carried nothing. That
much gate capacitance narrows PB's noise, and PB noise moves every mirror unit at once. The 8x and
1x samples are 4 us apart, so the diode sees it twice, uncorrelated.

Each configuration now has a bias of its own, loaded as in the macro: its op-amp and a front end
on PB, the three switch drivers on NB, which also drive the array's switch gates, and the macro's
wire estimates. With the first chain's bias the bench (``signoff sim signoff/oshtrim.toml noise
--corner tt``, private copy, schematic) gave 0.5083 mV against 0.5 mV, with the diode term at
0.2799 mV. The same circuit gave 0.4935 mV on the shared bias.

Fix: the 20 pF from PB to VDD that the supply ripple needs (see the note on supply ripple) also
narrows PB's noise. With it the diode term is 0.2536 mV and the total 0.4936 mV at tt (``signoff sim
signoff/oshtrim.toml noise --corner tt``, schematic).
Private runs with 30 and 40 pF gave 0.4924 and 0.4918 mV, so more capacitance buys little here.
What is left of the diode term is the units' own noise and the diode's shot noise.

With six biases of the new kind the operating point failed at slow: gmin and source stepping both
failed and the transient operating point stopped with a timestep too small. One such bias, or six
of the first chain's, converged. Every PB now starts one Vsg below the supply, and the bench
converges by gmin stepping at tt, slow and fast, giving 0.4936, 0.4167 and 0.5936 mV. The row is
held at tt only.
