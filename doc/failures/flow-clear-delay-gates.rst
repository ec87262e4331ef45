Delay gates in the clear of HOLD
================================

The first flow (commit 620d489) timed the four asynchronous inputs like data, with a minimum
input delay of zero against the propagated clock. The bench met every row
(``signoff sim signoff/oshtrim.toml phase_flow --corner tt -j 2 --out build/sim/flow``):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - violations
     - 0
   * - setup_slow_ns
     - 598.7985
   * - hold_slow_ns
     - 0.3916
   * - setup_fast_ns
     - 599.3808
   * - hold_fast_ns
     - 0.1353

The routed netlist, however, held five hold buffers, four of them ``sg13g2_dlygate4sd3_1`` in
the clear paths: two between RST_N and HOLD's reset pin and two between RST_N_LATE and the
release synchroniser. At the slow corner RST_N reached the HOLD pin 2.03 ns after it fell, 1.25 ns
of that in the two delay gates (a run of OpenSTA on 6_final.odb from ``make flow`` on that tree,
with ``sta_preset_clear_arcs_enabled`` set).

Cause: the removal checks of the clears counted from a zero input delay, so the clock tree's
latency of about 0.3 ns showed as a hold miss, which the flow repaired with delay. The clears have
no relation to clk, so those checks have no meaning, and HOLD must fall at once.

Fix (commit 1b6d53f): the SDC sets ``set_false_path -hold`` from the four clears, and their
setup and recovery keep the 400 ns input budget. The flow now inserts one hold buffer, between
the two stages of the release synchroniser.
