Real-number model
=================

rtl/oshtrim_model.sv is a SystemVerilog model of the macro for system simulation. It has the
macro's pins, runs the phase logic (rtl/phasegen.sv) unchanged behind two hold-off cells, and
gives VOUT as a real. A model-only input, ``temp_c``, carries the die temperature at the diode.
The held output above VCM is

.. code-block:: text

   dVbe(T)  = NF (1 + TNF (T - TNOM)) (kT/q) ln(8 ratio (1 + ratio_tc (T - 30 C)))
   gain     = Cin / (Cf + Cg + Cpar)
   VOUT - VCM = gain dVbe(T) + fixed + step (code + 32) + pedestal + offset

At code 0 the trim's 32 sign-group units step with Cfix, so the trim term counts from code -32.
In the reset period VOUT heads for VCM plus the op-amp's offset. From the amplify edge it heads
for the held value taken with the temperature at that edge, slewing at most at the measured rate
and otherwise settling exponentially, and from 1.5 us after the edge it moves at the measured
hold drift. A parameter file for each corner feeds it.

Parameters
----------

benches/model.py is the command bench ``model``. At the corner it runs at, with the core
extracted, it simulates at 30 C the short benches below through the corner's header and netlist,
writes model_params.txt in its run folder, runs the model in Icarus (tb/model_sweep.sv) at 30 C
and code 0, simulates the transistor chain at 30 C and code 0 (the trim bench's deck), and prints
``error_mv``, the model's held output minus the transistors'. It uses nothing from an earlier run.

.. list-table::
   :header-rows: 1

   * - parameter
     - source
   * - NF, TNF, TNOM
     - the kit's npn13G2 card, read from its HBT library
   * - ratio, ratio_tc
     - the diode bench (bias and front end) at -20, 30 and 110 C: the ratio that gives each
       temperature's diode difference with the kit's NF, fitted with a straight line. It holds
       the mirror ratio and what the diode's series resistance and self-heating add.
   * - Cin, Cf, Cg, Cfix
     - the cap_cmim devices between X and D, X and Y, and X and Cfix's plate in the extracted
       core, each size measured by an AC run at the corner, plus the extracted wire to X for
       Cin and Cfix
   * - Cpar
     - solved from the gain that the core transfer runs measure: bias, front end on PB and the
       extracted core, with D driven through 27 kOhm (the diode at one unit) and stepped by
       0, 45 and 75 mV after HI falls
   * - fixed
     - Cfix times VCM over Cf + Cg + Cpar
   * - step
     - the core transfer runs at codes -32, 0 and +31, least-squares slope
   * - pedestal
     - the pedestal bench
   * - offset
     - what the zero-input core run holds beyond the fixed step, the 32 units and the pedestal
   * - reset offset
     - the core run's VOUT minus VCM at the end of reset
   * - slew, tau, drift
     - the 75 mV core run: the steepest move over 20 ns, the time constant that with that slew
       rate gives the run's own settling time to 0.25 mV, and the move from 1.5 us after the
       edge to the end of the hold period

The parameter files of the runs below are kept in doc/results (model_params_tt.txt and the
slow and fast ones). The phase bench reads the slow one.

Agreement with the transistors
------------------------------

``signoff sim signoff/oshtrim.toml model --corner C`` on a scratch copy of commit 97f4ba4 (its
core drawn by the same layout scripts), extracted core, 30 C, code 0:

.. list-table::
   :header-rows: 1

   * - corner
     - gain
     - step
     - settling, core run
     - model
     - transistors
     - model minus transistors
   * - tt
     - 7.3841
     - 0.40187 mV
     - 1.224 us
     - 435.85 mV
     - 435.91 mV
     - -0.066 mV
   * - slow
     - 7.3859
     - 0.40263 mV
     - 1.366 us
     - 436.17 mV
     - 435.97 mV
     - 0.207 mV
   * - fast
     - 7.3804
     - 0.40104 mV
     - 1.058 us
     - 435.30 mV
     - 435.54 mV
     - -0.244 mV

The specification's 1 mV holds at every corner. CI runs the same bench, and its figures are in
README. An earlier version of the bench drove D through 3.3 kOhm, the diode at eight units,
which let D settle about eight times faster in amplify than the diode does at one unit. It read
-0.009, 0.072 and -0.104 mV and a settling time of 1.06 us at slow, shorter than the settle
bench's 1.25 us (clean-clone CI run of commit 808388b). With 27 kOhm the core run settles in
1.37 us at slow, since a linear resistor starts D more slowly than the diode's own large-signal
discharge, so the model's settling now errs on the long side.

Sweeps
------

Runs too long for CI use the model, as make targets whose results are kept in doc/results:

.. list-table::
   :header-rows: 1

   * - target
     - what it does
   * - ``make model-params``
     - the model bench at tt, slow and fast, copying each parameter file to doc/results
   * - ``make model-sweep``
     - reads the model at 30 C and code 0, takes the code from the trim function, then reads it
       from -20 to 110 C in 1 C steps (model_sweep_tt.csv and the others)
   * - ``make model-draws``
     - the same trim procedure over 1000 draws of the tt parameters (model_draws_tt.csv)

The sweep of those parameter files gives the error after trim below, with the transistors'
trim bench at -20, 30 and 110 C beside it (``signoff sim signoff/oshtrim.toml trim`` on the
scratch copy named in the note on the error after trim at -20 C, extracted core). The model's
30 C reading of each corner lands on the same code as the transistors' but at slow, where it
reads 0.20 mV higher and rounds to -4 against -3.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - model, -20 to 110 C
     - model at -20 / 30 / 110 C
     - transistors at -20 / 30 / 110 C
   * - tt
     - -3
     - 0.02 to 0.78 C
     - 0.63 / 0.04 / 0.78 C
     - 0.70 / 0.07 / 0.70 C
   * - slow
     - -4
     - -0.03 to 0.74 C
     - 0.57 / -0.01 / 0.74 C
     - 0.67 / 0.11 / 0.73 C
   * - fast
     - -2
     - -0.08 to 0.66 C
     - 0.55 / -0.06 / 0.66 C
     - 0.81 / 0.14 / 0.82 C

The model and the transistors agree within 0.26 C at every point. At slow the model's code is
one step (0.28 C) lower. The error is largest at the two
ends and least near 40 C, the diode's curvature after the gain is set to balance the ends.

The draws put the whole output offset spread of the mismatch run (0.838 mV sigma at tt, 30
samples, clean-clone CI runs of commits cf10b44 and 808388b) on the mirror ratio, whose error
grows with temperature, and the step bench's spread at slow in the same runs (0.0007 mV sigma a
code) on the step. That is the worst split for the error after trim, since a constant offset
trims out at every temperature.

``make model-draws`` on the tt parameter file above (seed 1) gives:

.. list-table::
   :header-rows: 1

   * - temperature
     - mean
     - sigma
     - worst
     - beyond 1 C
     - beyond 2.5 C
   * - -20 C
     - 0.59 C
     - 0.14 C
     - 0.99 C
     - 0
     - 0
   * - 45 C
     - -0.03 C
     - 0.09 C
     - -0.25 C
     - 0
     - 0
   * - 110 C
     - 0.73 C
     - 0.17 C
     - 1.32 C
     - 52
     - 0

Every draw was trimmed (codes -11 to +4), and none misses the 2.5 C row. With the mirror's
spread counted this way, 52 of the 1000 miss the 1 C stretch at 110 C, where the ratio error
has grown most since the trim.

What the model leaves out
-------------------------

The gain, the pedestal and the offset are taken at 30 C and held over temperature, and only
the diode difference follows it. The transistors' trim bench reads each corner at -20, 30 and
110 C, and the difference between the two is the model's error away from 30 C (table above).
The settling is a slew followed by one exponential, so the model does not ring, and its
settling time is the core run's, with D driven from a source through the diode's resistance at
one unit, rather than the whole chain's.
