Mirror unit saturation voltage above the plan's figure
======================================================

The plan asks the 5u/5u mirror unit for a Vdsat of at most 120 mV and an Early voltage of at least
20 V at 0.21 V. PSP's own vdss for the unit at about 1 uA is 0.17 V at tt and 30 C, and 0.14 to
0.22 V across the corners and temperatures (private operating-point runs, schematic). Id/gds at a
source-drain voltage of 0.21 V is only 2 to 8 V, rising to 12 to 16 V at 0.3 V.

Cause: at 1 uA a W/L of 1 puts the unit in moderate inversion (gm/Id about 11 /V at 30 C), and
the kit's PMOS does not leave saturation sharply there. Other shapes of the same area (7u/3.5u,
10u/2.5u) gave at most 7 V at 0.21 V.

Why it is kept: the kit's diode at 8 units sits at 0.775 V at slow and -20 C, not the 0.87 V the
plan assumed, so the units keep about 0.3 V. The headroom bench at slow prints ``margin_mv =
159.2``, and 8 I(1x)/I(8x) is 1.0033 at -20 C and 1.0028 at 110 C, so the ratio error hardly
changes with temperature and the 30 C trim removes nearly all of it. The unit's size is also fixed
by the PB interface that the op-amp shares.
