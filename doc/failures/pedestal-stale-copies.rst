Pedestal bench subtracted the old Cfix step
===========================================

After Cg and Cfix were resized from the diode bench's fit, the pedestal bench at tt (``signoff sim
signoff/oshtrim.toml pedestal --corner tt``, schematic) printed 2.72 mV, over the 2 mV limit.

Cause: the bench takes out the designed Cfix step with its own copies of Cfix, Cf and Cg, and those
copies still had the old sizes, so 2.24 mV of designed step was counted as pedestal.

Fix: the copies were brought in line with the core (Cfix 5.21 um, Cg 5.29 um square), and the
bench gave 0.49 mV. The copies carry a note to keep them equal to the core, and a Python test (tests/test_bench_sizes.py)
now fails when any bench's copy of a core capacitor or switch differs from the core.
