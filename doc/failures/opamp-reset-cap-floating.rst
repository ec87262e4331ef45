Operating point lost with the reset Miller capacitor switched out
=================================================================

With RSTC low, the op-amp bench's operating point failed at slow and -20 C (gmin and source
stepping both failed, and the transient start left OUT at 1.08 V with INN below ground), while the
same circuit with RSTC high converged. The run was a private ngspice run of the schematic.

Cause: the node between the reset switch and the reset capacitor had no DC path when the NMOS
switch was off. Its subthreshold leakage at -20 C is too small for the solver.

Fix: a minimum PMOS from that node to OUT, gated by RSTC, parks the capacitor across OUT while
RSTC is low. It turns off by itself when RSTC rises, so it needs no inverted gate. A 1 GOhm test
resistor in its place showed the same recovery.
