Start-up slowed by the PB decoupling
====================================

The start-up bench now brings up three whole macros (1 us ramp, 100 us ramp, a 1 us EN pulse at a
steady supply), so PB and NB carry the op-amp, the front end and the three switch drivers as in
the chip, and it waits for both the bias's NB leg and the front end's always-on unit to stay
within 2% of their final currents. With 30 pF from PB to VDD (the third attempt in the note on
supply ripple) it gave 19.6 us at tt (``signoff sim signoff/oshtrim.toml startup --corner tt``,
schematic), against 20 us and the plan's 10 us.

Cause: near its final current the loop restores PB with about two thirds of a unit's gm, about
7.5 uS at tt, so the decoupling sets a time constant of several microseconds. The 1u/1u start-up
device also pulled PB far past its final level before NB came up and cut it off, so the loop had
a long way back. A private deck with one macro, the 1 us ramp and 20 pF showed the front end's unit
peaking at 3.4 times its final current at tt and 4.9 times at slow, then taking 14.4 us to settle
at tt and 17.2 us at slow.

Fix: 20 pF rather than 30 pF, and a 0.3u/4u start-up device, which lets go of PB a little short
of its final level. The same private deck then settled in 11.4 us at tt and 8.3 us at slow, with
no overshoot at tt and 11% at slow. The start-up bench (``signoff sim signoff/oshtrim.toml startup``,
schematic) gives 11.4 us at tt, 9.2 us at slow and 16.4 us at fast, the 1 us ramp being the
slowest case at tt and fast and the EN pulse at slow. At fast the start-up device lets go with the
unit at about a quarter of its final current, and the loop climbs the rest on its own. The limit
of 20 us is met at every corner, but the plan's 10 us is not at tt and fast.

A quarter-size Msense (0.5u/2u), which lets go later, gave 12.1 us at fast but 14.4 us at slow
with a 57% overshoot in the private deck, so it was not kept.

With the drawn core merged, the supply ripple row needed 30 pF on PB (see the note on supply
ripple), and start-up at fast went to 23.9 us (``signoff sim signoff/oshtrim.toml startup
--corner fast``, scratch copy of commit 539215a, schematic bias, extracted core). The loop then
charged most of the capacitance on its own current. Msense went to a quarter of an NB sink
(0.5u/2u), so that Mstart lets go nearer the final current: 11.4 us at tt, 16.5 us at slow and
18.3 us at fast, each the same bench on the same copy. The 20 us limit is met at every corner,
and the plan's 10 us at none. With 24 pF and the full Msense, fast took 19.77 us.
