Model settling slower than the transistors
==========================================

The first model bench fitted its time constant to the log of VOUT's distance from its final value
where that distance lay between 8 mV and 0.5 mV. On the core transfer run at slow (75 mV step,
extracted core, ``signoff sim signoff/oshtrim.toml model --corner slow`` on commit 5f8a9c4 with
the model merged) that gave 225 ns with a slew rate of 3.79 V/us. A 0.55 V step then settles to
0.25 mV in about 1.7 us in the model, while the same run settled in 1.06 us.

Cause. The transistors' output slews, overshoots by about 28 mV and then settles its last
0.6 mV with a slow mode near 250 ns. The 8 mV to 0.5 mV window held points of the overshoot and
of the slow tail alike, and one exponential after the slew cannot follow both.

Fix. The time constant is now the one with which a move that slews at the measured rate and then
settles exponentially takes exactly the run's own settling time to come within 0.25 mV. At slow
that is 136 ns, and the model settles in the run's 1.06 us. A test holds the fit to a synthetic
edge with a ringing tail. The model still does not ring, which the model document says.

The first runs of the bench also left the phase drive out of the core transfer deck, so the switch
inputs floated and VOUT sat near 12 mV. The deck now includes the bench phase drive.

Later the core transfer run's D source went from 3.3 kOhm, the diode at eight units, to 27 kOhm,
the diode at one unit, since D settles at one unit in amplify and 3.3 kOhm made the run kinder
than the macro. The same fit then gives 176 ns and 1.37 us at slow (scratch copy of commit
97f4ba4), against the settle bench's 1.25 us on the whole macro.
