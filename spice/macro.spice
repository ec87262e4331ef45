* Oshtrim analog macro: bias, front end and core, driven by the phase buffers
.subckt macro VDD VSS VCM VOUT EN RSTL AZL HIL FBL T5 T4 T3 T2 T1 T0

Xbias VDD VSS EN PB NB bias
Xfe VDD VSS PB HIF D frontend
Xcore VDD VSS VCM D VOUT PB NB RSTL AZL HIL FBL HIF GRST GRST T5 T4 T3 T2 T1 T0 core

* VCM decoupling, 6 x 5 pF
XCdec1 VCM VSS cap_cmim w=57.7u l=57.7u
XCdec2 VCM VSS cap_cmim w=57.7u l=57.7u
XCdec3 VCM VSS cap_cmim w=57.7u l=57.7u
XCdec4 VCM VSS cap_cmim w=57.7u l=57.7u
XCdec5 VCM VSS cap_cmim w=57.7u l=57.7u
XCdec6 VCM VSS cap_cmim w=57.7u l=57.7u

* Estimated wire loads of the bias nets
Cwpb PB VSS 50f
Cwnb NB VSS 20f
* Wire estimates between the blocks, D from the front end and VOUT out to the pin
Cwd D VSS 50f
Cwo VOUT VSS 30f
.ends macro
