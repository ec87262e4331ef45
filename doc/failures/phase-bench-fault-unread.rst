Phase bench fault read as no value
==================================

The clean-clone CI run of commit cf10b44 failed its faults check on ``hold_early``: with HOLD
decoded one period early the phase bench counted 288 failed checks, but signoff reported the
logic_bench row as not measured rather than missed, so no item went from pass to fail.

Cause. Both Icarus benches stop with ``$fatal`` after their summary when a check fails, and
benches/phase_bench.sh echoed each bench's whole log. Signoff reads a FATAL line in a command's
output as a run that could not finish, and drops its figures.

Fix. The script now shows only each bench's failed checks, unknown outputs and summary, and keeps
the ``$fatal`` stop in the bench's own log. A bench that ends without its summary (a build error,
a bad parameter file, a crash) still prints its whole log, counts as a failure and makes the
script exit non-zero. In a scratch copy of commit 07a7d7a with the fault applied,
``signoff sim signoff/oshtrim.toml phase_bench --corner tt`` then read logic_bench as missed
with 288 failures, and the unpatched bench reads 0.
