Constraints dropped with a warning
==================================

To see that the phase_flow bench fails when its constraints are wrong, a copy of the working tree
(that of commit 620d489 before the check below) had a line naming a clock that does not exist
appended to flow/phasegen.sdc. The flow finished and the bench printed the same figures as the
clean tree (0 violations, 598.7987, 0.3916, 599.3809 and 0.1353 ns).

Cause: OpenSTA warns (STA-0138 for a missing clock, STA-0366 for a missing port) and drops the
command, and neither the flow nor openroad stops on a warning.

Fix: the bench fails when any flow log holds an STA warning, and when its own timing run at a
corner prints any warning or error. The same broken copy then stopped with "the flow's timer
warned about its constraints".
