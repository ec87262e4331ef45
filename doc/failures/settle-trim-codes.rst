Settling at slow with negative trim codes
=========================================

The settle bench with its trim code set through the ``code`` parameter (``signoff sim
signoff/oshtrim.toml settle --corner slow --at code=-32,-1,31``, schematic) gave 1.46, 1.75 and
1.41 us at codes -32, -1 and +31, against 1.39 us at code 0. The held output still moved 0.59 mV
from 1.5 us after the edge to HOLD's fall at code -1. The op-amp landed before gave 1.46 and
1.74 us at -32 and -1.

Cause: the trim's sign bit rests at VSS and rises to VCM at the amplify edge, and the unset low
bits hand part of that charge back, so the pin gives up about 47 fC at code -1 and less at -32.
VCM recovers through its 10 kOhm source into the macro's 30 pF with a 0.3 us time constant, and
VOUT follows a VCM error about tenfold, since X tracks VCM and D does not. The op-amp cannot help,
because VCM is its own reference.

Fix: none in the op-amp. The trim array must draw no code-dependent charge from VCM at the amplify
edge, for example by taking the sign bit's plate from a supply rather than from VCM, or by moving
the sign onto the low bits. The row ``settling_codes`` stays on the pending list until the trim
changes.
