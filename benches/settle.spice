Oshtrim settling: amplify edge to within 0.25 mV of the held value, and the drift in hold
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

* Trim code, two's complement on T5..T0
.param code=0
.param word={code < 0 ? code + 64 : code}
Vt5 t5s 0 {vdd * (floor(word / 32) - 2 * floor(word / 64))}
Vt4 t4s 0 {vdd * (floor(word / 16) - 2 * floor(word / 32))}
Vt3 t3s 0 {vdd * (floor(word / 8) - 2 * floor(word / 16))}
Vt2 t2s 0 {vdd * (floor(word / 4) - 2 * floor(word / 8))}
Vt1 t1s 0 {vdd * (floor(word / 2) - 2 * floor(word / 4))}
Vt0 t0s 0 {vdd * (word - 2 * floor(word / 2))}
Rt5 t5s t5 1k
Rt4 t4s t4 1k
Rt3 t3s t3 1k
Rt2 t2s t2 1k
Rt1 t1s t1 1k
Rt0 t0s t0 1k

Xdut vdd 0 vcm vout en rstl azl hil fbl t5 t4 t3 t2 t1 t0 macro
Xload vout 0 cap_cmim w=31.6u l=31.6u

.control
set num_threads=1
save v(vout) v(sup) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 2n 22.1u 0 5n

* Held value at the end of HOLD, and where it stood 1.5 us after the edge
let final = -1
let early = -1
meas tran final find v(vout) at=21.98u
meas tran early find v(vout) at=19.5u
if final > 0
  let verr = abs(v(vout) - final)
  let tlast = -1
  meas tran tlast when verr=0.25m cross=last from=18u
  if tlast > 18u
    let settle = (tlast - 18u) * 1e6
    echo "settle_us = $&settle"
  end
end

* Code read back from the pins
let half = 0.5 * v(sup)
let bits = (v(t5) gt half) * -32 + (v(t4) gt half) * 16 + (v(t3) gt half) * 8
let bits = bits + (v(t2) gt half) * 4 + (v(t1) gt half) * 2 + (v(t0) gt half)
let pins = bits[length(bits) - 1]
echo "code = $&pins"
if (final > 0) & (early > 0)
  let drift = (final - early) * 1000
  echo "drift_mv = $&drift"
end

* VOUT over amplify and hold into the run folder, for the datasheet's curve
let npoints = length(time)
let first = floor(mean(time lt 18u) * npoints + 0.5)
let last = floor(mean(time le 22u) * npoints + 0.5) - 1
let tcut = time[first,last]
let vcut = v(vout)[first,last]
setplot new
let tcut = tran1.tcut
let vout = tran1.vcut
setscale tcut
wrdata settle_vout.txt vout
.endc
.end
