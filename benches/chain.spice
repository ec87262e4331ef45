Oshtrim chain: held output above VCM against 8(kT/q)ln8, code 0
.include spice/core.spice
.include spice/macro.spice
.include spice/oshtrim.spice

* Supply ramp through the package resistance
Vsup sup 0 PWL(0 0 1u {vdd})
Rsup sup vdd 10

* VCM reference through 10 kOhm
Vref ref 0 {vcm}
Rref ref vcm 10k

* 500 kHz clock, 5 ns edges
Vclk clksrc 0 PULSE(0 {vdd} 1u 5n 5n 995n 2u)
Rclk clksrc clk 200

* Reset released at 3 us, EN with the supply
Vrst rstsrc 0 PWL(0 0 3u 0 3.005u {vdd})
Rrst rstsrc rstn 1k
Ven ensrc 0 PWL(0 0 1u {vdd})
Ren ensrc en 1k

* Trim code 0
Rt5 t5 0 1k
Rt4 t4 0 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

Xdut vdd 0 vcm vout clk rstn en t5 t4 t3 t2 t1 t0 hold oshtrim

* ADC sampling capacitor and wiring, 1.5 pF
Xload vout 0 cap_cmim w=31.6u l=31.6u

* Temperature probe for the expected output
Btk tk 0 V=temper+273.15

.control
set num_threads=1
save v(vout) v(vcm) v(hold) v(vdd) v(tk) i(vsup)
* Power-up from rest: every node starts at zero with the supply
tran 5n 44u uic
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
let tend = time[length(time) - 1]

* A failed measurement keeps its old value, so each starts below zero
let thold = -1
let trise = -1
meas tran trise when v(hold)=$&half rise=1 td=30u
meas tran thold when v(hold)=$&half fall=1 td=30u
if (thold > trise) & (trise > 0) & (tend > 43.9u)
  let tread = thold - 20n
  let tstart = thold - 8u
  meas tran vo find v(vout) at=$&tread
  meas tran vc find v(vcm) at=$&tread
  meas tran tk find v(tk) at=$&tread
  meas tran iavg avg i(vsup) from=$&tstart to=$&thold
  let expected = 8 * 8.617333e-5 * tk * ln(8)
  let error = (vo - vc - expected) * 1000
  let idd = -iavg * 1e6
  let held = (vo - vc) * 1000
  echo "held_mv = $&held"
  echo "error_mv = $&error"
  echo "idd_ua = $&idd"
end
.endc
.end
