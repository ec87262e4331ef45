Negative trim codes kick VCM at the amplify edge
================================================

A private ngspice run of the trim in a CDS stage with spice/opamp.spice (schematic, typical, trim
code stepped through 0, -32, -16, -1, +1 and +31) showed every code settling to 0.40 mV a step, but
the negative codes settling late. At code -1 the VCM node dipped 1.6 mV at the amplify edge, and
VOUT was still about 0.2 mV short of its final value 1.5 us after the edge. Positive codes moved
VCM by less than 0.1 mV.

Cause: the sign bit's 32 units rest at VSS and are pulled up to VCM at the amplify edge. The charge
comes from the VCM node, which recovers through its 10 kOhm source into 30 pF with a 0.3 us time
constant. VOUT follows a VCM error about tenfold, since X tracks VCM while D does not. The unset
low bits partly cancel the draw, because T rises under their plates and pushes charge back into
VCM, so the kick is largest at code -1 (about 47 fC) and small at code -32 (about 8 fC).

Fix: not applied. The trim keeps the array of the plan. Two microseconds after the edge, when
HOLD rises, code -1 lags the other codes by 0.04 mV (a tenth of a step), so the reading that the
trim is set from is hardly affected, and the settling bench runs at code 0. A rerun with a 35 fF
capacitor from VCM to the sign bit's select line, which hands back a fixed charge as the plate
rises, brought code -1 to within 0.03 mV at 1.5 us but left code -32 0.13 mV off, because the
draw depends on the code. Two other ways out remain. The sign could move onto the low bits (set
bits fall for positive codes, clear bits and one extra unit rise for negative codes), which cuts
the worst kick to about 15 fC and halves the array but changes the bridge capacitor. A smaller
VCM decoupling capacitor or a lower VCM source resistance shortens the recovery.

The trim was later changed along the lines of the first of these, in a form that draws no charge
from VCM at the amplify edge. Every plate that steps now falls from Y, and the sign group steps
at code 0 (see the note on settling at slow with negative trim codes).
