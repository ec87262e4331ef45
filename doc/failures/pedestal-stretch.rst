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

The schematic at tt (``--schematic``) gave 1.073 mV, and 0.454 mV with S_az first, against
0.52 and -0.17 mV quoted from before the change, so both orders seemed to rise by about 0.6 mV.

Where the charge comes from
---------------------------

We took the bench's own run folders (``signoff sim signoff/oshtrim.toml pedestal --corner tt``,
with and without ``--schematic``) and ran private copies of them under ngspice that save X, Y, T,
the plates, BFIX, the gates and every node that the extraction couples to X or T. X holds its
charge once S_rst is open, so the held output is fixed by what each capacitor on X does between
10 ns before the amplify edge (17.99 us) and the reading (21.98 us). A capacitor C from X to a
node that moves by dV adds about -C dV / C_XY to VOUT, where C_XY is Cf and Cg with the wiring
between X and Y. Whatever is left over is the charge of the devices on X, S_rst and the op-amp's
input gates. The extracted couplings were placed by cutting one net at a time in a copy of the
flattened GDS, labelling the pieces and extracting again with signoff's own Magic script.

The table splits the pedestal at tt, design order, against the step that the bench's copies
make. The first three columns are extracted. Commit 237c7c7 is the core before the trim change,
rebuilt and simulated from an export of that commit under build/, ed8e60d is the core before this
work (likewise exported), and 577ce8e carries the fix of attempt 4 below.

=======================================  =========  =========  =========  ====================
Part, mV at VOUT                          237c7c7    ed8e60d    577ce8e    ed8e60d, schematic
=======================================  =========  =========  =========  ====================
S_rst and the op-amp's input gates        0.447      0.424      0.434      0.616
STEP's wiring to X                        -0.544     -0.348     -0.447
STEPB's wiring to X                       0.069      0.550      0.412
GRST's wiring to X                        0.087      0.086      0.041
Cfix with its extracted rim               0.291      0.259      0.259      0.000
Bridge step through T                     0.095      0.243      0.243      0.452
X's own move (finite gain)                0.043      0.126      0.126      0.012
VOUT's wiring, Y's start and the rest     -0.036     -0.032     -0.036     -0.001
Pedestal                                  0.451      1.308      1.032      1.079
=======================================  =========  =========  =========  ====================

Most of the extracted rise is the feedthrough of STEP and STEPB into X. Before the change the trim
had only STEP, and its riser crosses X's exit from the array on Metal4 (0.248 fF in all, about 0.11
fF at the crossing). STEP rises at the amplify edge, so it took about 0.54 mV off the pedestal, and
the 0.451 mV met the stretch row partly on that. The trim change added STEPB's riser one column
west, with its own crossing of the same size, its Metal2 run 0.8 um nearer the X exit, its drop to
the op-amp's RSTC across X's track and a longer path beside X in the trim. STEPB coupled 0.251 fF to
X against 0.159 fF for STEP, and the pair netted +0.20 mV. The rest of the rise is the bridge, which
now steps 32 units at code 0. T's extracted wiring (38 fF, 11.9 fF of it to the stepping plates)
changes the step by only +0.05 mV against the bench's copy, and the rest of the bridge's share is
the charge that the three reset devices and GRST's wiring (0.29 fF, already there before the change)
leave on T. The current into T through the first reset device carries all of T's device charge in
the extraction (-0.329 fC), so the plates' H and L switches and their select gates put nothing on T
except through the plates, which end at Y or VSS.

On the schematic the picture is different. The bench's copy of the trim keeps a 10 fF wire load on
T, which matches the extraction to 0.05 mV but which the drawn schematic of the trim no longer has.
The schematic's bridge therefore steps 0.347 mV more than the copy at code 0, and the error grows
with the units that step: the schematic gives 0.763, 1.079 and 1.385 mV at codes -32, 0 and +31
(private copies of the schematic run with the code pins set and the copies following the code). With
the trim and Cfix of commit 237c7c7 put back into today's schematic, the bench gives 0.703 mV and
0.005 mV with S_az first, and 0.698 and -0.001 mV with that commit's bias as well. The 0.52 and
-0.17 mV quoted above were taken with the op-amp of the trim change's parent (8a09f47), which
differs from today's, and were not rerun. So on the schematic the trim change added 0.35 mV of copy
in both orders, and 0.03 mV of charge in the design order (0.11 mV with S_az first), most of it T's
reset charge. The copy stays as it is, since it stands for the designed step and the extraction
agrees with it. Schematic figures of this bench read about 0.35 mV high at code 0.

On the schematic at tt, Y sits 0.03 mV below VCM when S_rst releases T in the design order and
0.74 mV below it with S_az forced first, which moves the bridge step by less than 0.04 mV in either case.

Attempts on the extra charge
----------------------------

3. T released before S_rst (schematic). T's three reset devices were driven from the AND of RST
   and GRST (a kit and2 cell), so that T is let go at RST's fall, 49 ns before S_rst opens, and
   its reset charge lands while S_rst still holds X. A private copy of the schematic run gave
   1.049 mV and 0.241 mV with S_az first, against 1.079 and 0.459 mV. The faster gate put more
   charge on T (0.53 fC against 0.38 fC), and only about half of its effect on X had been
   returned through S_rst when S_rst opened, since the reset loop is slowed by the op-amp's reset
   Miller capacitor. Not kept.
4. The STEP and STEPB feedthrough balanced, and X shielded under the drops that cross it (drawn,
   commit 577ce8e). STEP now takes the switch block's gate track next to the X exit and STEPB the
   outer one, which moves the Metal2 runs' difference to STEP's side and offsets STEPB's extra
   path in the trim and to RSTC. A VSS plate on Metal3 lies over X's Metal2 track from 5 um west
   of GRST's drop to just east of STEPB's drop to RSTC, tied to the VSS track below. Signoff's
   Magic script on a flattened copy gives 0.204 fF from X to STEP, 0.187 fF to STEPB and 0.018 fF
   to GRST. DRC and LVS of the core pass (``signoff run signoff/core.toml --only drc,lvs``), and
   ``python3 layout/rules.py build/gds/core.gds`` prints no violation.

The pedestal bench on the two commits, extracted (``signoff sim signoff/oshtrim.toml pedestal
--corner C``, ed8e60d from its export):

======  =====================  ==========================  =====================  ==========================
Corner  ed8e60d, design order  ed8e60d, S_az first         577ce8e, design order  577ce8e, S_az first
======  =====================  ==========================  =====================  ==========================
tt      1.308 mV               0.812 mV                    1.032 mV               0.536 mV
slow    1.185 mV               0.810 mV                    0.956 mV               0.580 mV
fast    1.548 mV               -1.351 mV                   1.217 mV               -1.687 mV
======  =====================  ==========================  =====================  ==========================

Both orders move by the same amount, since the feedthrough does not depend on which switch opens
first. At tt the drawn core gives 1.025, 1.032 and 1.027 mV at codes -32, 0 and +31 (private copies
of the tt run with the code pins set and the copies following the code), so the bridge's wiring
costs nothing that depends on the code. With S_az first the same runs give 0.492, 0.536 and 0.116
mV, which was not probed further. The schematic is unchanged by attempt 4. On commit 577ce8e the
settle bench at slow (``signoff sim signoff/oshtrim.toml settle --corner slow --at
code=0,-32,-1,31``) gives 1.248, 1.249, 1.241 and 1.233 us with hold drift of 0.020, 0.021, 0.013
and 0.009 mV. At tt and fast (``signoff sim signoff/oshtrim.toml settle --corner C``, which runs
code 0 and the settling_codes row's codes) the hold drift is -0.054 to -0.058 mV and -0.132 to
-0.177 mV. The VCM bench at tt (``signoff sim signoff/oshtrim.toml vcm --corner tt``) gives -0.035
mV and 0.321 mV for the 1 kOhm and 30 kOhm sources, the same as on ed8e60d. The step bench at slow
(``signoff sim signoff/oshtrim.toml step --corner slow``, 30 samples) gives 0.3985 to 0.4008 mV a
code at -32 and 0.3987 to 0.4011 mV at +31.

What is left
------------

The stretch row is still missed at every corner. At tt about 0.43 mV is S_rst's own charge and the
op-amp's input, against the 0.5 mV that the architecture's budgets give S_rst in the 2 mV row, 0.26
mV is the rim that the extraction adds to Cfix (0.59 fF from X to BFIX beyond the kit's own
perimeter term), 0.24 mV is the bridge (of which about 0.09 mV is GRST's wiring to T and 0.08 mV the
reset devices' charge), and 0.13 mV is X's own move between reset and hold, which the schematic puts
at 0.01 mV. Meeting 0.5 mV needs less charge from S_rst itself, which the fall rates and the Sheu
rows tie down, and cannot come from the trim's wiring alone.
