* Oshtrim amplifier core: CDS switched-capacitor gain stage with its switches, drivers and trim
.subckt core VDD VSS VCM D VOUT PB NB RST AZ HI FB HIF T5 T4 T3 T2 T1 T0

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

* Gain padding: Cg brings Cin/(Cf+Cg) to the diode's slope fit
XCg X Y cap_cmim w=4.76u l=4.76u

* Fixed step: bottom plate VCM in reset, VSS in amplify, +20.7 mV at VOUT
XCfix X BFIX cap_cmim w=4.91u l=4.91u
Xfixh BFIX STEPB VCM VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xfixl BFIX STEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Switches
* S_rst is narrow and opened slowly, so its channel charge leaves through the op-amp output
Xsrst X GRST VOUT VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsaz Y GAZ VCM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsfbn Y GFB VOUT VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsfbp Y GFBB VOUT VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Op-amp, reset Miller capacitor switched by the AZ gate
Xamp VDD VSS PB VCM X VOUT GAZ opamp

* Trim on X, T held at VCM while S_az is closed
Xtrim VDD VSS VCM X STEP GAZ T5 T4 T3 T2 T1 T0 trim

* Drivers: S_rst falls slowly, S_az waits for S_rst's gate
Xdrst VDD VSS NB RST VDD GRST GRSTB driver fall=1
Xdaz VDD VSS NB AZ GRST GAZ GAZB driver fall=8
Xdfb VDD VSS NB FB VDD GFB GFBB driver fall=8

* Amplify step and diode steering follow S_fb's closing
Xstep STEP GFB VDD VSS sg13g2_buf_1
Xstepb STEPB STEP VDD VSS sg13g2_inv_1
Xhi HIF HI GFBB VDD VSS sg13g2_or2_1

* Estimated wire loads
Cwx X VSS 30f
Cwy Y VSS 20f
Cwo VOUT VSS 30f
Cwd D VSS 50f
Cwf BFIX VSS 5f
.ends core
