* Oshtrim junction temperature sensor macro
.subckt oshtrim VDD VSS VCM VOUT CLK RST_N EN T5 T4 T3 T2 T1 T0 HOLD

Xmacro VDD VSS VCM VOUT EN RSTL AZL HIL FBL T5 T4 T3 T2 T1 T0 macro

* Phase logic inputs through kit buffers
Xbclk CLKB CLK VDD VSS sg13g2_buf_1
Xbrst RSTB RST_N VDD VSS sg13g2_buf_1
Xben ENB EN VDD VSS sg13g2_buf_1
Ain [CLKB RSTB ENB] [dclk drst den] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* Phase logic, rtl/phasegen.sv compiled for Icarus
Alogic [dclk drst den] [drstp dazp dhip dfbp dholdp] phasegen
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
.ends oshtrim
