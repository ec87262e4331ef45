Phase bench skipped both aborts
===============================

The first run of the phase bench with the example parameter file (tests/cases, a test input) gave
one failure, "reset state with EN held low over clock edges", and a trace showed that EN had never
fallen. The abort by RST_N had been skipped as well, without a failure.

Cause: the wait for HOLD counted HOLD's rises right at the rising clock edge, before the HOLD
register had taken its new value in that time step, so it returned one clock edge after the HOLD
it waited for. That edge ends the hold period, so the abort task found HOLD low and returned
without a check.

Fix: the wait reads the count 1 ns after each rising edge, and the abort task checks the amplify
state with HOLD high before it drops the pin, so a missed HOLD is a failure rather than a silent
skip. Both aborts now run: HOLD falls at once, the switches move 210 ns later on the late clear,
and VOUT stays within 0.25 mV for the first 100 ns (``vvp`` of the phase bench with the example
file, in the commit that adds the bench).
