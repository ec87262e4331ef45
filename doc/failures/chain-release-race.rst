Chain bench released RST_N on a clock edge
==========================================

After the late clear was added, a private run of the chain deck at tt (schematic) printed no
shared-ADC figure, and its log showed HOLD rising at 43 us instead of 41 us, so the seventh
conversion fell after the end of the run.

Cause: the bench released RST_N at 3.0 us, on a rising clock edge. The release now reaches the
logic through the hold-off cell, about 5 ns later than the pin, so the edge at 3 us no longer
saw it and the release synchroniser started one period later. The old timing had only won the
same race by a few nanoseconds.

Fix: the chain and abort benches release RST_N at 2.5 us, half way between clock edges. The
chain then read HOLD from 41 to 43 us again.
