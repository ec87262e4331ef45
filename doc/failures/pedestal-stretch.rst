Pedestal stretch after the trim change
======================================

The stretch row holds the hold pedestal before trim within 0.5 mV. The first chain missed it on
the schematic with 0.588 mV at slow and -0.612 mV at fast.

Attempt 1, the drawn core: the extraction (commit 237c7c7, ``signoff sim signoff/oshtrim.toml
pedestal --corner C``) gave 0.451, 0.476 and 0.237 mV at tt, slow and fast, met at every corner.
X's 73 fF of wiring and junction capacitance to VSS and D divides S_rst's charge further than the
schematic's 30 fF estimate did.

Attempt 2, the trim change for settling at negative codes (see the note on settling at slow with
negative trim codes): with the sign group stepping at code 0 and every stepping plate resting on
Y, the same bench gives, on commit 539215a:

======  ====================  =========================================
Corner  pedestal, extracted   S_az forced to open first, extracted
======  ====================  =========================================
tt      1.292 mV              0.796 mV
slow    1.172 mV              0.797 mV
fast    1.511 mV              -1.396 mV
======  ====================  =========================================

The schematic at tt (``--schematic``) gives 1.073 mV, and 0.454 mV with S_az first, against
0.52 and -0.17 mV before the change, so both orders rose by about 0.6 mV and the extraction adds
about 0.2 mV. The row of the specification (2 mV) is met at every corner, and the stretch row is
missed.

Cause: not isolated. Both orders move together, so the added charge is not S_az's. The bench's
copy of the designed step follows the new trim (32 sign units through the bridge, Cfix at
3.45 um), and the extracted coupling of T to the plates, about 0.37 fF a unit, changes the
bridge's step by less than 0.05 mV by hand calculation. What is left to measure is the charge
that the three series T reset devices and the plate switches H leave on T and X as GRST and
STEP fall, which a probe of T's and X's charge through the amplify edge would show.

The stretch row stays on the pending list with these figures.
