Via stacks under the metal minimum area
=======================================

The kit's via_stack PCell draws each metal it passes through as a pad just large enough for its
vias. On the metals in between, where nothing else of the net lands, such a pad is below the
minimum area of 0.144 um2. With the pads left out of ``layout/kit.py``, the core failed the kit's
DRC deck with 3 M2.d, 20 M3.d and 9 M4.d errors (``signoff run signoff/core.toml --only drc`` on
a scratch copy, drawn core). Most sit on the gate tracks, where the drivers' trunks come down from
Metal4 to Metal2.

Fix: ``via()`` adds a 0.4 um square pad on every metal between the bottom and top layers of the
stack, except Metal5, whose pads are already large enough. The core is DRC clean with them.
