Oshtrim VCM source: held output with 1, 10 and 30 kOhm sources, third conversion
.include spice/core.spice
.include spice/macro.spice
.include benches/phases.spice

* Supply and EN
Vsup sup 0 {vdd}
Rsup sup vdd 10
Ven ensrc 0 {vdd}
Ren ensrc en 1k

* Trim code 0
Rt5 t5 0 1k
Rt4 t4 0 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

* One macro for each VCM source resistance
Vref ref 0 {vcm}
Rref1 ref vcm1 1k
Rref10 ref vcm10 10k
Rref30 ref vcm30 30k
Xdut1 vdd 0 vcm1 vout1 en rstl azl hil fbl t5 t4 t3 t2 t1 t0 macro
Xdut10 vdd 0 vcm10 vout10 en rstl azl hil fbl t5 t4 t3 t2 t1 t0 macro
Xdut30 vdd 0 vcm30 vout30 en rstl azl hil fbl t5 t4 t3 t2 t1 t0 macro
Xload1 vout1 0 cap_cmim w=31.6u l=31.6u
Xload10 vout10 0 cap_cmim w=31.6u l=31.6u
Xload30 vout30 0 cap_cmim w=31.6u l=31.6u

.control
set num_threads=1
save v(vout1) v(vout10) v(vout30) v(vcm1) v(vcm10) v(vcm30)
tran 5n 22.1u

* Held output above the VCM pin at the end of the third hold period
let vo1 = -1
let vo10 = -1
let vo30 = -1
meas tran vo1 find v(vout1) at=21.98u
meas tran vo10 find v(vout10) at=21.98u
meas tran vo30 find v(vout30) at=21.98u
meas tran vc1 find v(vcm1) at=21.98u
meas tran vc10 find v(vcm10) at=21.98u
meas tran vc30 find v(vcm30) at=21.98u
if (vo1 > 0) & (vo10 > 0)
  let diff1 = ((vo1 - vc1) - (vo10 - vc10)) * 1000
  echo "vcm_1k_mv = $&diff1"
end
if (vo30 > 0) & (vo10 > 0)
  let diff30 = ((vo30 - vc30) - (vo10 - vc10)) * 1000
  echo "vcm_30k_mv = $&diff30"
end
.endc
.end
