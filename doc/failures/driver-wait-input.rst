S_rst and S_fb drivers held on by their wait input
==================================================

The driver's output is IN or WAIT, so WAIT can only hold a switch closed. The first core netlist
tied WAIT of the S_rst and S_fb drivers to VDD, which would have left both switches closed in every
phase. It was found by reading the netlist before the first chain run, so no run shows it.

Fix: WAIT of both drivers is tied to VSS. Only the S_az driver waits, on S_rst's gate, and the core
brings that wait input out as AZWAIT so that the pedestal bench can force the reverse order.
