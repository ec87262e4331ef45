Charge-injection bench on a stand-in
====================================

The sheu bench drove S_rst's driver from an ideal 1 uA NB and modelled the op-amp's output as an
ideal 3.8 kOhm with 1.5 pF, and the analysis used the same fixed values. Its 7.6% at the slow rate
said nothing about the switch in the core.

Fix: the ngspice side is now the core's own netlist in the reset configuration, with S_rst's
driver set to each of the three fall rates, the bias block, the front end at eight units and the
1.5 pF load. An AC run of the same circuit at its operating point, with 1 A injected into X and
into VOUT in turn and S_rst's current read through a 0 V source, gives the admittance of
everything around the switch. X comes out as 0.35 pF straight to ground plus Cin behind the diode
(3.5 kOhm at tt) and Cf behind S_az, and VOUT as 4.4 kOhm with 1.4 pF at 10 MHz, driven by the
reset loop, an integrator of about 1 MHz.

With those values the analysis that stops the channel at V_TE, as the paper does, read 16%, 9%
and 18% high at the slow rate at tt, slow and fast (``signoff sim signoff/oshtrim.toml sheu``,
schematic, printed as ``strong_slow_uv``). At that rate the gate takes 70 to 160 ns to cross the
last 0.2 V below V_TE, while S_rst still conducts in weak inversion and the loop pulls X back, so
part of the overlap charge leaves through VOUT. The analysis now follows the gate through
threshold with an EKV conductance and the slope factor fitted to S_rst's own sweep. The same runs
then gave 12.0%, 6.9% and 13.0% at the slow rate, 1.7%, 1.0% and 2.0% at the middle rate and
0.1%, 0.4% and -0.04% at the fast rate. The simulated pedestal at the fast rate is -89 uV at tt,
-68 uV at slow and -117 uV at fast on X.
