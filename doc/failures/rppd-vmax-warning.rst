rppd warnings past vmax
=======================

Runs print OSDI warnings such as ``n.xb.xra.nr1: WARNING: V(i1,c) voltage is greater than specified
by vmax`` on the bias's four resistor segments and on the op-amp's Rz. The review saw them at slow
and fast. They appear at tt as well: the headroom, settle, pedestal, startup, noise and ripple
benches run for the supply work (``signoff sim``, schematic, tt, slow and fast) printed 1274 of
them, 1200 in the noise bench alone, whose six configurations each carry a bias.

The kit's rppd is the r3_cmc model, loaded through OSDI. Its model card sets no vmax, so the
model's default of 9.9e9 V applies (``showmod`` prints ``vmax = 9.9e+09``). In the model's
Verilog-A source vmax is used by this warning and by nothing else, so no current is clipped or
changed past it. The card also sets no junction saturation current, so the body terminal carries no
diode current at any voltage, and its depletion potential of 1000 V leaves the body's effect on the
resistance negligible.

Every one of the 1274 warnings was printed between the start of an operating-point solve and its
convergence, in the first Newton iterations or in dynamic gmin stepping, and none in a transient,
AC or noise analysis. A warning therefore marks a Newton iterate with a terminal more than 9.9e9 V
from the body, which the solver then leaves, and not a condition of the circuit. At every converged
point each terminal is within the supply of its body, which is VSS. No change was made, and the
warnings can be ignored while they stay inside the operating-point solve.
