Supply ripple through PB into the diode
=======================================

The ripple bench puts a 20 mV sine on the supply behind its 10 Ohm and compares the held output of
the third conversion with a quiet run. On the first chain (``signoff sim signoff/oshtrim.toml
ripple --corner tt``, schematic) it gave these moves against a limit of 0.72 mV:

========== ========= ========= ======== =========== ======== =========
case       0.1 MHz   0.3 MHz   1 MHz    1 MHz, 90   3 MHz    10 MHz
========== ========= ========= ======== =========== ======== =========
move (mV)  -2.353    +1.312    +1.241   +0.811      +0.187   +0.479
========== ========= ========= ======== =========== ======== =========

Path
----

X holds still through amplify and hold, so VOUT follows D with the gain of 7.37 until the ADC
reads it. The move is that gain times the difference between D's ripple when S_rst opens (eight
units) and when HOLD falls (one unit). Private copies of the bench, all at tt, schematic, showed
where D's ripple comes from:

- With the bias and the front end on the rippled supply and the core on a quiet one (with a bias
  of its own), the move was -2.180 mV at 0.1 MHz and +2.384 mV at 1 MHz. With the core alone
  rippled it was -0.050 and +0.172 mV. D moved 0.14 to 0.17 mV at 0.1 MHz and 0.33 mV peak at
  1 MHz, while X moved less than 0.01 mV.
- With PB held to VDD by an ideal 1 nF, a probe only, the move at 0.1 MHz fell from -2.18 to
  -0.24 mV. The rest is the mirror unit's own Early effect, about 34 V at tt where the unit has
  0.5 V across it.
- An AC run of the bias, the front end and the op-amp, with D loaded by Cin, put 0.42 mV of ripple
  on the units' Vsg at 10 kHz, 0.50 mV at 0.1 MHz and 0.71 mV above 1 MHz, for 20 mV on the
  supply.

So two paths reach the units' Vsg. At low frequency the bias loop's own current follows the
supply, because the drains of the 8x pair sit on PB and their Early effect moves the loop current
by about 0.5% for 20 mV. Above about 0.3 MHz PB is a capacitive divider between the units' gate
capacitance to VDD and about 0.17 pF of overlap, junction and wire capacitance to nodes that hold
still, which leaves 3.5% of the supply ripple across every unit's gate. The op-amp's own supply
rejection is a minor path (0.17 mV at 1 MHz). The mirror unit's Early voltage, the pending
``mirror_unit`` item, is not the main path at tt.

Fix
---

A cascode on the bias's 8x side, with its gate one Vgs above NB from a copy stacked on the NB leg,
takes the loop current off the supply. The resistor goes from 73 to 63 squares, because the pair's
lower drain voltage costs it some current, and the loop runs at 1.00 uA at tt again. Decoupling
from PB to VDD then closes the divider. Attempts, each with the full ripple bench at tt, schematic:

1. Cascode alone: 0.920 mV worst (-0.920 mV at 0.1 MHz, +0.920 mV at 0.3 MHz, +0.901 mV at
   1 MHz). The divider is untouched.
2. Cascode and 2 x 10 pF of cap_cmim from PB to VDD: 0.672 mV at 0.1 MHz, every other case below
   0.36 mV.
3. Cascode and 2 x 15 pF: 0.557 mV. Cascode and 2 x 20 pF: 0.484 mV.

The third attempt's 30 pF also put the start-up at 19.6 us at tt (see the note on start-up with
PB decoupling), so the design keeps 2 x 10 pF, with a weaker start-up device. A 10u/10u mirror
unit was also tried in the AC run. It does not help the divider, and its larger drain-to-well
capacitance, which couples the supply straight into D, doubled D's ripple at 8x at 10 MHz, so the
unit stays 5u/5u.

The kept design gives these moves on the same bench (``signoff sim signoff/oshtrim.toml ripple
--corner tt``, schematic), 0.672 mV at worst:

========== ========= ========= ======== =========== ======== =========
case       0.1 MHz   0.3 MHz   1 MHz    1 MHz, 90   3 MHz    10 MHz
========== ========= ========= ======== =========== ======== =========
move (mV)  -0.672    +0.356    +0.135   -0.035      -0.057   +0.158
========== ========= ========= ======== =========== ======== =========

The AC run puts the worst phase at 0.1 MHz at 0.71 mV, so the bench's phase there is close to the
worst one.

What remains at 3 and 10 MHz is that drain-to-well capacitance of the eight units. It is about
25 fF against Cin's 4 pF, and the AC run puts about 0.12 mV on D at 8x for 20 mV at 10 MHz. No
PB decoupling reaches it. The bench reads 0.1 mV or so there, because S_rst's slow fall averages
the ripple over tens of ns.

On the drawn core
-----------------

Once the core was drawn and the benches took its extraction, with the trim change and the
op-amp's 23-unit tail merged, the kept design missed the row (``signoff sim signoff/oshtrim.toml
ripple --corner tt`` on commit 539215a, extracted core):

========== ========= ========= ======== =========== ======== =========
case       0.1 MHz   0.3 MHz   1 MHz    1 MHz, 90   3 MHz    10 MHz
========== ========= ========= ======== =========== ======== =========
move (mV)  -0.764    +0.505    +0.142   -0.415      +0.281   +0.497
========== ========= ========= ======== =========== ======== =========

Attempts on the same bench, each a scratch copy of that commit:

4. 2 x 12 pF: 0.711 mV, met by 1%, with start-up at fast 19.77 us against 20 us.
5. 2 x 15 pF: 0.644 mV (-0.644, +0.443, +0.066, -0.469, +0.242, +0.461 mV), but start-up at
   fast took 23.9 us.
6. 2 x 15 pF with a quarter-size Msense in the start-up (see the note on start-up slowed by the
   PB decoupling): the same 0.644 mV, and start-up 11.4, 16.5 and 18.3 us at tt, slow and fast.

The design keeps the sixth. At 0.1 MHz the bias loop's own bandwidth, about gm over the PB
capacitance, is close to the ripple frequency, so the move there falls roughly as that
capacitance grows. What is left at 3 and 10 MHz is the units' drain-to-well capacitance, as
before.
