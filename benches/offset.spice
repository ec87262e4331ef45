Oshtrim offset: untrimmed held output error, one mismatch sample a run
.include spice/core.spice
.include spice/macro.spice
.include benches/phases.spice

* Supply and VCM through their source resistances
Vsup sup 0 {vdd}
Rsup sup vdd 10
Vref ref 0 {vcm}
Rref ref vcm 10k
Ven ensrc 0 {vdd}
Ren ensrc en 1k

* Trim code 0
Rt5 t5 0 1k
Rt4 t4 0 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

Xdut vdd 0 vcm vout en rstl azl hil fbl t5 t4 t3 t2 t1 t0 macro
Xload vout 0 cap_cmim w=31.6u l=31.6u
Btk tk 0 V=temper+273.15

.control
set num_threads=1
save v(vout) v(vcm) v(tk)
tran 5n 22.1u

* Read at the end of the third hold period
let vo = -1
let vc = -1
meas tran vo find v(vout) at=21.98u
meas tran vc find v(vcm) at=21.98u
meas tran tk find v(tk) at=21.98u
if vo > 0
  let offset = (vo - vc - 8 * 8.617333e-5 * tk * ln(8)) * 1000
  echo "offset_mv = $&offset"
end
.endc
.end
