Diode steered from S_rst's gate
===============================

With the diode's OR gate driven by S_rst's gate instead of S_az's, the settle bench at slow (private
run, schematic) gave 1.71 us against 1.69 us for the same op-amp, and the held output came out
0.5 mV lower.

Cause: the diode then stepped while S_az's gate was still high, and that gate also holds the trim's
T node at VCM. X had dropped by about 40 mV when T was released, and once the loop brought X back,
the bridge capacitor carried that offset onto X's island: 55 fF times about 6 mV on T, over Cf
plus Cg, is about 0.6 mV at VOUT. Nothing was gained in time either, because at slow S_fb closed
while S_az was still closed, and VOUT stayed tied to VCM until S_az opened.

Fix: the diode stays steered by S_az's gate, and S_az now opens earlier (see the note on S_fb
closing before S_az at slow).
