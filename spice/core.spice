* Oshtrim amplifier core: CDS switched-capacitor gain stage with its switches, drivers and trim
.include opamp.spice
.include trim.spice
.include driver.spice

.subckt core VDD VSS VCM D VOUT PB NB RST AZ HI FB HIF GRST AZWAIT T5 T4 T3 T2 T1 T0

* Input and feedback capacitors, Cu = 0.5 pF (18.2 um square)
XCin1 X D cap_cmim w=18.2u l=18.2u
XCin2 X D cap_cmim w=18.2u l=18.2u
XCin3 X D cap_cmim w=18.2u l=18.2u
XCin4 X D cap_cmim w=18.2u l=18.2u
XCin5 X D cap_cmim w=18.2u l=18.2u
XCin6 X D cap_cmim w=18.2u l=18.2u
XCin7 X D cap_cmim w=18.2u l=18.2u
XCin8 X D cap_cmim w=18.2u l=18.2u
XCf X Y cap_cmim w=18.2u l=18.2u

* Gain padding
* Cg (39.8 fF) sets Cin/(Cf+Cg) to 7.411, 0.55% above the diode bench's least-squares slope fit
* at tt, which balances the error after trim between -20 and 110 C.
XCg X Y cap_cmim w=5.1u l=5.1u

* Fixed step
* Cfix (18.4 fF) steps its bottom plate from VCM to VSS at the amplify edge, and with the
* trim's 32 units that step at code 0 it makes +23.0 mV at VOUT, the intercept of the same
* fit. The plate returns through Y rather than from VCM: it follows the op-amp output while
* S_fb is still closed and reaches VCM with Y, so its charge is not drawn from the VCM pin
* at the reset edge. The trim's plates do the same.
XCfix X BFIX cap_cmim w=3.45u l=3.45u
Xfixh BFIX STEPB Y VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xfixl BFIX STEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Switches
* S_rst is narrow and opened slowly, so its channel charge leaves through the op-amp output
Xsrst X GRST VOUT VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsaz Y GAZ VCM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* S_fb carries VOUT up to 0.9 V; at slow and -20 C a 1u/2u gate reached 79 kOhm there,
* 6u/12u stays near 7.6 kOhm.
Xsfbn Y GFB VOUT VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xsfbp Y GFBB VOUT VDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* Op-amp, reset Miller capacitor in from the reset edge until S_rst and S_az have opened
Xamp VDD VSS PB VCM X VOUT STEPB opamp

* Trim on X, T held at VCM with S_rst, plates resting on Y
Xtrim VDD VSS VCM Y X STEP STEPB GRST T5 T4 T3 T2 T1 T0 trim

* Drivers
* S_rst's gate falls at about 10 V/us, the slow regime of the charge-injection
* analysis, so most of its channel charge leaves through the op-amp output.
* Once closed, S_az stays closed until AZWAIT is near an NMOS threshold. The macro ties
* AZWAIT to S_rst's gate GRST, so S_rst opens first; the pedestal bench also forces
* the reverse. S_fb stays closed into the reset period, but after the amplify edge it
* closes only with STEP, once S_rst's and S_az's gates are both below half supply, so it
* never shorts Cf while S_rst still holds X.
Xdrst VDD VSS NB RST VSS GRST GRSTB driver fall=1
Xdaz VDD VSS NB AZ AZWAIT GAZ GAZB driver fall=8 delay=10f
Xfbgob FBGOB RST STEP FB VDD VSS sg13g2_o21ai_1
Xfbgo FBGO FBGOB VDD VSS sg13g2_inv_1
Xdfb VDD VSS NB FBGO VSS GFB GFBB driver fall=8 delay=10f

* Trim and Cfix step, reset Miller capacitor
* The plates return as soon as the reset edge arrives, before S_rst's driver closes and
* ties T to VCM, so T comes back to VCM by itself and draws nothing. They step again
* only once S_rst's and S_az's gates are below half supply, long after T was released
* with S_rst. STEPB also keeps the op-amp's reset Miller capacitor in over the whole
* reset, including the first half, where S_rst and S_fb close the loop at unity gain.
Xstepb STEPB RST GAZ GRST VDD VSS sg13g2_or3_1
Xstep STEP STEPB VDD VSS sg13g2_inv_1

* Diode steering
* The diode may step once X is isolated, so it waits for S_az's gate, by which time S_rst
* is well off. Waiting for S_fb as well cost about 80 ns of settling.
Xhi HIF HI GAZ VDD VSS sg13g2_or2_1

.ends core
