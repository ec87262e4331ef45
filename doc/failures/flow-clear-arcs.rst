Clear paths to the outputs untimed
==================================

The first SDC of the phase flow (commit 620d489) said in a comment that the input delays timed
the clears through to the outputs. A report from RST_N to HOLD on the routed block gave "No paths
found".

Cause: OpenSTA leaves the reset-to-output arcs of the registers out of path searches unless
``sta_preset_clear_arcs_enabled`` is set, and the flow does not set it.

Fix (commit 1b6d53f): flow/slack.tcl sets the variable before it times each corner, so the
bench's setup slack covers the clears through to every output. The worst setup path at the slow
corner is now EN_LATE through the release synchroniser's clear to the register of the second
half (598.49 ns). The flow's own stages still leave these arcs out, which costs nothing here
because no path through them has less than 598 ns of slack.
