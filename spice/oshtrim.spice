* Oshtrim junction temperature sensor macro
.subckt oshtrim VDD VSS VCM VOUT CLK RST_N EN T5 T4 T3 T2 T1 T0 HOLD

Xmacro VDD VSS VCM VOUT ENL RSTL AZL HIL FBL T5 T4 T3 T2 T1 T0 macro

* Phase logic inputs through kit buffers
Xbclk CLKB CLK VDD VSS sg13g2_buf_1
Xbrst RSTB RST_N VDD VSS sg13g2_buf_1
Xben ENB EN VDD VSS sg13g2_buf_1

* Late clear
* RST_N or EN low drops HOLD at once, but the switches and the bias follow only once
* these cells pass the fall on, at least 100 ns later, so an ADC that samples on
* HOLD's fall still sees the held output. The bias runs on the late EN.
Xrsthold VDD VSS RSTB RSTL_N holdoff
Xenhold VDD VSS ENB ENL holdoff

Ain [CLKB RSTB ENB RSTL_N ENL] [dclk drst den drstl denl] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* Phase logic, rtl/phasegen.sv compiled for Icarus
Alogic [dclk drst den drstl denl] [drstp dazp dhip dfbp dholdp] phasegen
.model phasegen d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/phasegen.vvp"])

* Logic outputs to the kit buffers that drive the core
Aout [drstp dazp dhip dfbp dholdp] [RSTA AZA HIA FBA HOLDA] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n)
Xbrst2 RSTL RSTA VDD VSS sg13g2_buf_1
Xbaz AZL AZA VDD VSS sg13g2_buf_1
Xbhi HIL HIA VDD VSS sg13g2_buf_1
Xbfb FBL FBA VDD VSS sg13g2_buf_1
Xbhold HOLD HOLDA VDD VSS sg13g2_buf_4

* Estimated wire loads of the logic nets
Cwclk CLKB VSS 5f
Cwr RSTL VSS 10f
Cwa AZL VSS 10f
Cwh HIL VSS 10f
Cwf FBL VSS 10f
Cwe ENL VSS 20f
.ends oshtrim

* Hold-off of a falling input by about 250 ns, 200 ns at fast
* A rising input passes at once through the PMOS, and a low pulse shorter than the
* hold-off never reaches OUT. The delay is an rppd resistor and a cap_cmim, so it
* needs no bias current and holds while the bias itself is being stopped.
.subckt holdoff VDD VSS IN OUT

* Input inverter
XMip INB IN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMin INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Ramp, 1 pF through about 190 kOhm
XMrp RAMP INB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrn RB INB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRa RAMP R1 VSS rppd w=0.5u l=120u
XRb R1 R2 VSS rppd w=0.5u l=120u
XRc R2 RB VSS rppd w=0.5u l=120u
XC RAMP VSS cap_cmim w=25.8u l=25.8u

* Schmitt trigger on the ramp
XSP1 PS RAMP VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP2 S RAMP PS VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP3 PS S VSS VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSN1 S RAMP NS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSN2 NS RAMP VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSN3 NS S VDD VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Output inverter
XPO OUT S VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
XNO OUT S VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u

* Estimated wire loads
Cwr RAMP VSS 10f
Cwo OUT VSS 10f
.ends holdoff
