Chain bench read VOUT during power-up
=====================================

The first chain run at tt with the real op-amp (``signoff sim signoff/oshtrim.toml chain --corner
tt``, schematic) printed a held output of -287 mV and a supply current of 0.49 uA.

Cause: the bench found HOLD's edges on v(hold)/v(vdd). While the supply ramps from zero that ratio
is undefined, and the measurement took a false crossing at 0.24 us, so it read VOUT and the supply
current before the bias had started.

Fix: HOLD is compared with half of the final supply, its edges are searched only after 30 us, and
the bench prints nothing unless the run reached its stop time. The same run then gave a held output
of 431.8 mV, an error of -2.75 mV and 39.4 uA.
