Oshtrim settling: amplify edge to within 0.25 mV of the held value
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

.control
set num_threads=1
save v(vout)
tran 2n 22.1u 0 5n
let final = -1
meas tran final find v(vout) at=21.98u
if final > 0
  let verr = abs(v(vout) - final)
  let tlast = -1
  meas tran tlast when verr=0.25m cross=last from=18u
  if tlast > 18u
    let settle = (tlast - 18u) * 1e6
    echo "settle_us = $&settle"
  end
end
.endc
.end
