Phase logic through the OpenROAD flow
=====================================

The phase generator (rtl/phasegen.sv, top module ``phasegen``) is ten registers and about twenty
gates. We take it through the stock OpenROAD-flow-scripts on the ihp-sg13g2 platform with one
short script, flow/run.sh, which calls the flow's own Makefile with flow/config.mk and
NUM_CORES=2. ``make flow`` runs it afresh and writes everything under build/flow. Synthesis
reads the SystemVerilog through the slang frontend. A whole run takes about 50 s.

.. image:: phase_flow.png
   :width: 300

The picture is the routed block, drawn by ``make flow-png`` after ``make flow`` on the tree of
commit 1b6d53f. Most of the core is fill. The stock power grid needs a core of about 54 um, so
the block is 93 um square while its cells cover about a quarter of the core.

Constraints
-----------

flow/phasegen.sdc holds the constraints that the flow and the bench both read.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - clock ``clk``
     - 2000 ns (500 kHz), propagated after the clock tree is built
   * - uncertainty
     - 0.2 ns setup, 0.05 ns hold
   * - input delay, every input but ``clk``
     - 400 ns maximum, 0 minimum
   * - output delay, every output
     - 400 ns maximum, 0 minimum
   * - input driver
     - sg13g2_buf_4
   * - output load
     - 10 fF
   * - derate, cells and nets
     - 0.95 early, 1.05 late

The 400 ns port budgets are a fifth of the period. RST_N, EN, RST_N_LATE and EN_LATE are
asynchronous clears, so their hold and removal checks are false paths and only their setup and
recovery keep the 400 ns bound. The release of the late clear is synchronised inside the logic,
and the removal checks of that synchroniser on the other registers are timed as usual. Timed as
data, the clears made the flow put delay gates in front of HOLD's reset pin (see the note on
delay gates in the clear of HOLD).

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - variable
     - value
     - reason
   * - CORNERS
     - slow fast
     - the flow repairs at both corners, not only at typical
   * - SLOW_LIB_FILES, FAST_LIB_FILES
     - the platform's 1.08 V 125 C and 1.32 V -40 C cell libraries
     -
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold is repaired with some room at both corners
   * - DIE_AREA, CORE_AREA
     - 93.12 by 93.24 um, core from (19.2, 18.9) to (73.92, 75.6)
     - the stock power grid stops with PDN-0185 on a smaller die
   * - PLACE_DENSITY
     - 0.35
     -
   * - CTS_CLUSTER_SIZE
     - 8
     - the kit's Liberty allows a fanout of 8, on the clock as well
   * - CTS_BUF_DISTANCE
     - 100 um
     - needed by the tree's root on this kit
   * - MAKE_TRACKS
     - flow/tracks.tcl
     - the platform's tracks miss the cells' grid; 0.48 um in x and 0.42 um in y on Metal1 to Metal5
   * - FASTROUTE_TCL
     - flow/fastroute.tcl
     - global routing layer adjustment of 0.3 in place of the platform's 0.05
   * - FILL_CELLS
     - sg13g2_fill_1 sg13g2_fill_2
     - the kit's decap cells are left out of the fill

The derate is set in the SDC, so every stage that reads the SDC written by the stage before it
keeps it.

The bench
---------

``phase_flow`` (benches/phase_flow.sh) runs flow/run.sh into its own folder
($SIGNOFF_DIR/flow), so no two runs share a result. It then reads:

- the detailed router's last violation count in 5_2_route.log, which must agree with the route
  stage's metric ``detailedroute__route__drc_errors``;
- the worst setup and hold slack at each corner from flow/slack.tcl, one openroad session for
  each corner with only that corner's Liberty loaded, on 6_final.odb with the flow's extracted
  6_final.spef, the committed SDC and propagated clocks.

flow/slack.tcl sets ``sta_preset_clear_arcs_enabled``, so the clears are timed through the
registers to the outputs, which the flow's own reports leave out. It writes the worst paths of
each corner to slack_slow.rpt and slack_fast.rpt beside the flow's log. A failed flow stage, a
missing log or report, an unread figure, an infinite slack, or any timer warning in the flow or
in the corner runs ends the bench with an error and no figures, because OpenSTA drops an SDC
line that names nothing with only a warning.

Results
-------

From ``signoff sim signoff/oshtrim.toml phase_flow --corner tt -j 2 --out build/sim/flow`` on
commit 1b6d53f, 48 s of wall time:

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - violations
     - 0
     - at most 0
   * - setup_slow_ns
     - 598.4935
     - at least 0
   * - hold_slow_ns
     - 0.3914
     - at least 0
   * - setup_fast_ns
     - 599.2621
     - at least 0
   * - hold_fast_ns
     - 0.1353
     - at least 0

The worst setup path ends on the register that samples the second half of the reset period,
which has half a period; the worst hold path is the blanking counter's own feedback. The router
needed four passes (32, 17, 6 and 0 violations). The block holds 10 registers, 18 gates, 4 clock
buffers, 1 clock inverter, the 9 port buffers that the flow inserts and 1 hold buffer, between
the two stages of the release synchroniser.

What the flow does not check
----------------------------

The flow's ``make lvs`` fails as installed, so the logic has no LVS. The platform's minimal
KLayout deck (``sh flow/run.sh drc``, run once by hand on the output of ``make flow`` on commit
620d489) found only density and fill rules: Activ, GatPoly, Metal1 to Metal5 and both top metals.
With the flow's metal fill (USE_FILL=1, a scratch run) the two top-metal rules cleared and the
rest stayed, as they are judged over the die. The clock tree's dummy load ``clkload0`` leaves its
output unconnected, which reads as a miss of Liberty's 1 fF minimum capacitance and does not
change any delay. The port budgets count from the clock pin, not from the mean clock arrival at
the registers as a configuration of kind block would.
