Oshtrim pedestal: zero input, S_rst and S_az opening in both orders, third conversion
.include spice/core.spice
.include spice/bias.spice
.include spice/frontend.spice
.include benches/phases.spice

* Supply, VCM and EN through their source resistances
Vsup sup 0 {vdd}
Rsup sup vdd 10
Vref ref 0 {vcm}
Rref1 ref vcm1 10k
Rref2 ref vcm2 10k
Ven ensrc 0 {vdd}
Ren ensrc en 1k

* The front ends stay at eight units, so the diode never steps. The cores still see
* HI fall at the amplify edge, which takes out the reset Miller capacitor.
Vhis his 0 {vdd}
Rhis his hiin 1k
Xbhih hih hiin vdd 0 sg13g2_buf_1

* S_az forced open 300 ns before the amplify edge
Vazf azfs 0 PULSE(0 {vdd} 0.995u 5n 5n 0.695u 8u)
Razf azfs azfin 1k
Xbazf azf azfin vdd 0 sg13g2_buf_1

* Design order: S_az waits for S_rst's gate
Xbias1 vdd 0 en pb1 nb1 bias
Xfe1 vdd 0 pb1 hih d1 frontend
Xcore1 vdd 0 vcm1 d1 vout1 pb1 nb1 rstl azl hil fbl hif1 grst1 grst1 0 0 0 0 0 0 core
XCdec1 vcm1 0 cap_cmim w=141u l=141u
Xload1 vout1 0 cap_cmim w=31.6u l=31.6u

* Reverse order: S_az's driver waits for nothing
Xbias2 vdd 0 en pb2 nb2 bias
Xfe2 vdd 0 pb2 hih d2 frontend
Xcore2 vdd 0 vcm2 d2 vout2 pb2 nb2 rstl azf hil fbl hif2 grst2 0 0 0 0 0 0 0 core
XCdec2 vcm2 0 cap_cmim w=141u l=141u
Xload2 vout2 0 cap_cmim w=31.6u l=31.6u

* Copies of Cfix, Cf and Cg (keep equal to spice/core.spice) to take out the designed step
Vcfix nfix 0 DC 0 AC 1
Xcfix nfix 0 cap_cmim w=3.45u l=3.45u
Vcf nf 0 DC 0 AC 1
Xcf nf 0 cap_cmim w=18.2u l=18.2u
Xcg nf 0 cap_cmim w=5.1u l=5.1u

* Copy of the trim's capacitors (keep equal to spice/trim.spice). At code 0 the sign
* bit's 32 units step from VCM to VSS with Cfix, so their step is designed too.
Vtrim ntrim 0 DC 0 AC 1
Vxb nxb 0 DC 0 AC 0
Xcs1 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs2 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs3 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs4 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs5 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs6 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs7 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs8 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs9 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs10 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs11 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs12 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs13 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs14 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs15 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs16 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs17 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs18 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs19 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs20 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs21 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs22 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs23 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs24 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs25 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs26 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs27 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs28 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs29 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs30 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs31 nt ntrim cap_cmim w=1.77u l=1.77u
Xcs32 nt ntrim cap_cmim w=1.77u l=1.77u
Xcr1 nt 0 cap_cmim w=1.77u l=1.77u
Xcr2 nt 0 cap_cmim w=1.77u l=1.77u
Xcr3 nt 0 cap_cmim w=1.77u l=1.77u
Xcr4 nt 0 cap_cmim w=1.77u l=1.77u
Xcr5 nt 0 cap_cmim w=1.77u l=1.77u
Xcr6 nt 0 cap_cmim w=1.77u l=1.77u
Xcr7 nt 0 cap_cmim w=1.77u l=1.77u
Xcr8 nt 0 cap_cmim w=1.77u l=1.77u
Xcr9 nt 0 cap_cmim w=1.77u l=1.77u
Xcr10 nt 0 cap_cmim w=1.77u l=1.77u
Xcr11 nt 0 cap_cmim w=1.77u l=1.77u
Xcr12 nt 0 cap_cmim w=1.77u l=1.77u
Xcr13 nt 0 cap_cmim w=1.77u l=1.77u
Xcr14 nt 0 cap_cmim w=1.77u l=1.77u
Xcr15 nt 0 cap_cmim w=1.77u l=1.77u
Xcr16 nt 0 cap_cmim w=1.77u l=1.77u
Xcr17 nt 0 cap_cmim w=1.77u l=1.77u
Xcr18 nt 0 cap_cmim w=1.77u l=1.77u
Xcr19 nt 0 cap_cmim w=1.77u l=1.77u
Xcr20 nt 0 cap_cmim w=1.77u l=1.77u
Xcr21 nt 0 cap_cmim w=1.77u l=1.77u
Xcr22 nt 0 cap_cmim w=1.77u l=1.77u
Xcr23 nt 0 cap_cmim w=1.77u l=1.77u
Xcr24 nt 0 cap_cmim w=1.77u l=1.77u
Xcr25 nt 0 cap_cmim w=1.77u l=1.77u
Xcr26 nt 0 cap_cmim w=1.77u l=1.77u
Xcr27 nt 0 cap_cmim w=1.77u l=1.77u
Xcr28 nt 0 cap_cmim w=1.77u l=1.77u
Xcr29 nt 0 cap_cmim w=1.77u l=1.77u
Xcr30 nt 0 cap_cmim w=1.77u l=1.77u
Xcr31 nt 0 cap_cmim w=1.77u l=1.77u
Xcb nxb nt cap_cmim w=6.0u l=6.0u
Cwt nt 0 10f

.control
set num_threads=1
ac lin 1 1meg 1meg
let ratio = (mag(i(vcfix)) + mag(i(vxb))) / mag(i(vcf))
save v(vout1) v(vout2) v(vcm1) v(vcm2)
tran 5n 22.1u

* Read at the end of the third hold period
let v1 = -1
let v2 = -1
meas tran v1 find v(vout1) at=21.98u
meas tran c1 find v(vcm1) at=21.98u
meas tran v2 find v(vout2) at=21.98u
meas tran c2 find v(vcm2) at=21.98u
let ratio = ac1.ratio
if v1 > 0
  let ped = (v1 - c1 - c1 * ratio) * 1000
  echo "pedestal_mv = $&ped"
end
if v2 > 0
  let ped2 = (v2 - c2 - c2 * ratio) * 1000
  echo "reverse_order_mv = $&ped2"
end
.endc
.end
