Phase logic counted two clock edges a period
============================================

The first chain run with a resistive stand-in for the macro (``signoff sim`` on a private probe deck
at tt) showed the reset phase ending every 4 us instead of every 8 us, and HOLD rising at 21 us
instead of 41 us.

Cause: the adc_bridge in front of d_cosim had separate low and high thresholds (0.4 and 0.6 of VDD).
A rising clock passing between them is reported as unknown first and then as one, and Verilog counts
both 0 to x and x to 1 as rising edges, so every clock period advanced the phase counter twice.

Fix: one threshold at half the supply for every input bridge, so an input is never unknown. The
same probe then showed HOLD rising at 41 us, after four blanked 8 us conversions.
