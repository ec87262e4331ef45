S_fb held open in the first half of reset
=========================================

The first mismatch run of the trim step bench at slow (``signoff sim signoff/oshtrim.toml step
--corner slow``, schematic) gave 0.398 to 0.400 mV a step in four samples, and 0.898 mV at code
+31 in the fifth. Every held value of the code 0 and code -32 runs was about 16 mV below the
value without mismatch, while that fifth sample's code +31 run was not.

Cause: to keep S_fb from closing while S_rst still held X, S_fb's driver had been enabled by the
NOR of its inverted input, S_az's gate and S_rst's gate. S_rst's gate is high over the whole
reset, so S_fb stayed open in the first half as well, and Y floated at the start of each
conversion. In a run that starts from a DC point Y then sat wherever the solver left it, and the
AZ driver's hold path is a latch with two DC states, so runs of one part differed. The nominal
VCM bench run of that version read only 0.01 mV, because the diode step at the reset edge had
already brought VOUT near VCM before S_fb opened.

Fix: S_fb's driver input is FB AND (RST OR STEP), from a kit o21ai and inverter. S_fb stays
closed from the reset edge until the exchange with S_az, and after the amplify edge it closes
only with STEP, which waits for both gates.
