Two phase logics in one ngspice run
===================================

The first abort bench put the RST_N case and the EN case in one deck, each with its own macro
and its own d_cosim instance of the phase logic. ngspice stopped with a segmentation fault at tt
(``signoff sim signoff/oshtrim.toml abort --corner tt``), after the log had printed "This VVP
simulation has already run and can not be reused".

Cause: the Icarus co-simulation runs one compiled design a process, and the second instance
tried to start the same one again.

Fix: the bench runs the two cases as two ngspice runs, one after the other. The chain bench has
one instance of the macro for the same reason, so its fixed-load and shared-ADC cases are
successive conversions of one run rather than two instances.
