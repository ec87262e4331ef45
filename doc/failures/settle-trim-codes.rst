Settling at slow with negative trim codes
=========================================

The settle bench with its trim code set through the ``code`` parameter (``signoff sim
signoff/oshtrim.toml settle --corner slow --at code=-32,-1,31``, schematic) gave 1.46, 1.75 and
1.41 us at codes -32, -1 and +31, against 1.39 us at code 0. The held output still moved 0.59 mV
from 1.5 us after the edge to HOLD's fall at code -1. The op-amp landed before gave 1.46 and
1.74 us at -32 and -1. On the drawn core (extracted, ``make crossings`` on commit 8f47887) code
-1 gave 1.93 us at slow, 1.90 us with ss transistors at 110 C and 1.08 V, and 1.84 us with tt
transistors and wcs passives.

Cause: the trim's sign bit rested at VSS and rose to VCM at the amplify edge, and the unset low
bits handed part of that charge back, so the pin gave up about 47 fC at code -1 and less at -32.
VCM recovers through its 10 kOhm source into the macro's 30 pF with a 0.3 us time constant, and
VOUT follows a VCM error about tenfold, since X tracks VCM and D does not. The op-amp cannot help,
because VCM is its own reference.

Attempts
--------

1. A faster op-amp (the one landed before the trim change): 1.46 and 1.74 us at -32 and -1. The
   op-amp's speed is not the limit, since VOUT follows VCM's own recovery.
2. The trim was reworked so that it draws nothing from the VCM pin at the amplify edge. Only
   falling plates are used, and a plate that steps rests on Y through reset instead of on VCM,
   as Cfix's plate already did. Bits 0 to 4 select with the NAND of STEPB and their pin, and the
   sign group with the NOR of STEP and T5, so inside the array the code is offset binary and
   code 0 steps the 32 sign units. Cfix went from 5.21 um to 3.45 um square (41.6 to 18.4 fF) to
   take those 32 units back out of the fixed step. Plates that do not step stay at VSS. Their
   charge at the reset edge comes from the op-amp while S_fb is still closed, and Y holds
   exactly VCM through S_az when S_rst releases T. First simulated with one T reset device, it
   settled in 1.376 us at every code at slow, but at fast code +31 the hold drift went from
   -0.18 to -0.28 mV, since T now sits up to 0.25 V below VCM in hold and the reset device leaked
   from VCM onto T. Two devices in series gave -0.225 mV, two of 0.26 um length -0.40 mV (the
   short device has the higher threshold), three of 0.13 um -0.207 mV, so T is reset through
   three devices in series (schematic runs of the settle bench at fast, codes 0, -32, -1, +31).

The drawn trim and switch cells follow the new schematic, and the core is DRC and LVS clean with
them. On the extracted core (``signoff sim signoff/oshtrim.toml settle --corner C --at
code=0,-32,-1,31`` on commit 539215a):

======  ==============================  =================================
Corner  Settling at 0, -32, -1, +31     Hold drift at 0, -32, -1, +31
======  ==============================  =================================
slow    1.220, 1.220, 1.213, 1.209 us   0.005, 0.006, -0.001, -0.004 mV
======  ==============================  =================================

The held values at slow step by 0.4006 mV a code from -32 to +31. The row ``settling_codes`` is
met at slow. The 30-sample step bench at slow gives 0.3988 to 0.4010 mV a code at -32 and
0.3994 to 0.4015 mV at +31.

The change raised the extracted hold pedestal at code 0 (see the note on the pedestal after the
trim change).
