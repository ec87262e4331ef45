Error after trim at -20 C against the stretch row
=================================================

The clean-clone CI run of commit 8b4d8d0 gave these errors after the 30 C trim (trim bench,
extracted core):

.. list-table::
   :header-rows: 1

   * - corner
     - -20 C
     - 30 C
     - 110 C
   * - tt
     - 0.978 C
     - 0.079 C
     - 0.272 C
   * - slow
     - 0.957 C
     - 0.126 C
     - 0.302 C
   * - fast
     - 1.050 C
     - 0.110 C
     - 0.340 C

The 2.5 C rows held everywhere, but -20 C at fast missed the 1 C stretch row. Counted from the
30 C point, the reading is 0.83 to 0.94 C high at -20 C and only 0.18 to 0.23 C high at 110 C.
Cg was set from the diode bench's least-squares slope over -20, 30 and 110 C at tt, which spreads
the curvature evenly only when the trim lands on the fit's own offset. It does not, because the
trim moves the whole line to pass through the 30 C point.

Cause. A gain that is right on average leaves the curvature's lower end uncorrected. A gain
change of g moves the error after trim by about g(T - 30 C), so -50g at -20 C and +80g at
110 C.

Fix (attempt 1). Balancing the two ends, 0.90 - 50g = 0.19 + 80g, gives g = +0.55%. Cg goes from
5.29 um to 5.10 um square (42.8 fF to 39.8 fF), in the schematic, the drawn switch row and the
bench copies. The gain becomes 7.411.

Results of ``signoff sim signoff/oshtrim.toml trim --corner C`` on a scratch copy of commit
21dbc99 with the new Cg (the tree of commit 3bd51ef for everything the bench reads), extracted
core:

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - -20 C
     - 30 C
     - 110 C
   * - tt
     - -3
     - 0.695 C
     - 0.067 C
     - 0.703 C
   * - slow
     - -3
     - 0.671 C
     - 0.113 C
     - 0.731 C
   * - fast
     - -2
     - 0.811 C
     - 0.142 C
     - 0.816 C

Every stretch row on the error after trim is met. In the same scratch copy the sampled noise at
tt rose from 0.4909 mV to 0.4931 mV (the noise gain grows with the signal gain), settling at slow
stayed at 1.236 to 1.252 us over codes -32, -1, 0 and +31, and the core's DRC and LVS passed
(``signoff run signoff/core.toml --only lvs,drc``).
