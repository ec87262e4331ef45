Loop bench operating point at 110 C and 1.08 V
==============================================

The loop bench at ss and ff, 110 C and 1.08 V (``signoff sim signoff/oshtrim.toml loop --corner
fast --at temp=110 --at vdd=1.08``, schematic) stopped with "Transient op failed, timestep too
small" after gmin and source stepping had failed, with every node of the reset configuration at
NaN and the HBT's temperature limiting function reporting NaN.

Cause: the bench set start points for PB (0.65 V), X, OUT and the op-amp's first-stage nodes,
chosen for the typical corner when the input pair was 0.5 um long. At 1.08 V and 110 C PB and the
first stage sit elsewhere, and from there the solver drove the diode's self-heating node out of
range. A private copy without the start points converged by gmin stepping.

Fix: the start points are removed. With the current op-amp the bench converges by gmin stepping at
tt, slow, fast, at ss and ff at 110 C and 1.08 V and at ff at -20 C and 1.32 V, and no run falls
back to a transient operating point.
