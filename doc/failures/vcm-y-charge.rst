Y's charge drawn from the VCM pin at every reset
================================================

The VCM bench (``signoff sim signoff/oshtrim.toml vcm --corner tt``, schematic, run privately on
the design as it stood before this change) gave ``vcm_1k_mv = 0.2416`` and ``vcm_30k_mv =
-8.3407``: the held output moved by 5.8 C when the VCM source went from 10 to 30 kOhm.

Cause: at the reset edge S_fb opened and S_az pulled Y from VOUT down to VCM, so about
(Cf + Cg + Y's wiring)(VOUT - VCM), 0.25 pC, went into the VCM pin. The pin jumped by about
7 mV and recovered through its source into the 30 pF of decoupling. With 30 kOhm the time
constant is 0.9 us, and about 0.9 mV was still missing when S_rst opened. X follows VCM at the
end of reset while D does not, so VOUT carries that error times Cin/(Cf + Cg).

Fix: the reset period now starts with S_fb still closed. S_rst and S_fb together short Cf, and
the op-amp pulls X, Y and VOUT down to VCM + Vos from its own output. On the falling clock edge
in the middle of the reset period S_fb opens and S_az closes, so Y moves only by Vos. The
bottom plate of Cfix also returns to VCM through Y rather than from the pin, which saves another
12 fC. In the first half of reset the op-amp runs at unity gain through S_rst, so the reset
Miller capacitor is now switched in from the reset edge (STEPB) instead of with S_az's gate.
Private loop runs of that configuration (S_rst and S_fb closed, S_az open, eight diode units,
reset capacitor in) gave 100.7, 99.7 and 99.0 degrees at tt, slow and fast, and the short
interval after the reset edge before S_rst closes (amplify with the reset capacitor) gave 97.6,
97.5 and 98.3 degrees. The same private deck with the bench's own nodesets failed its operating
point at fast, and ran once the nodesets of the two older configurations were left out.

The VCM bench then gave ``vcm_1k_mv = -0.032`` and ``vcm_30k_mv = 0.100`` at tt (``signoff sim
signoff/oshtrim.toml vcm --corner tt``, schematic). What is left is S_fb's own channel charge and
Vos times Cf + Cg, drawn when S_az closes 1 us before the end of reset. The bench runs at code 0.
By estimate, positive trim codes still draw up to about 27 fC from VCM at the reset edge, when
the set plates return to VCM, which a 10 kOhm source restores within the reset period and a
30 kOhm source would not fully restore. That case was not simulated.
