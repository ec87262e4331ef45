Oshtrim chain: held output above VCM against 8(kT/q)ln8, code 0, fixed and shared ADC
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

* Reset released at 2.5 us, between clock edges, EN with the supply
Vrst rstsrc 0 PWL(0 0 2.5u 0 2.505u {vdd})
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

* ADC sampling capacitor, 1.5 pF, behind a transmission gate
* The gate stays closed up to 44 us, so the fifth conversion (HOLD 41 to 43 us) sees a
* fixed load. After that it closes only while HOLD is high, as a shared ADC's would,
* and the capacitor arrives precharged to 0 V in the sixth conversion and to VDD in
* the seventh.
Vfix fixsrc 0 PWL(0 {vdd} 44u {vdd} 44.005u 0)
Rfix fixsrc fixin 1k
Xsel swn fixin hold vdd 0 sg13g2_or2_1
Xselb swp swn vdd 0 sg13g2_inv_1
Xtgn vout swn adc 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xtgp vout swp adc vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xadc adc 0 cap_cmim w=31.6u l=31.6u

* Precharge switches, each closed for 1 us in a reset period
Vpre0 pre0src 0 PWL(0 0 46u 0 46.005u {vdd} 47u {vdd} 47.005u 0)
Rpre0 pre0src pre0in 1k
Xpre0 pre0 pre0in vdd 0 sg13g2_buf_1
Xpn adc pre0 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vpre1 pre1src 0 PWL(0 {vdd} 54u {vdd} 54.005u 0 55u 0 55.005u {vdd})
Rpre1 pre1src pre1in 1k
Xpre1 pre1b pre1in vdd 0 sg13g2_buf_1
Xpp adc pre1b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Wiring from VOUT to the ADC
Cwadc vout 0 20f

* Temperature probe for the expected output
Btk tk 0 V=temper+273.15

.control
set num_threads=1
save v(vout) v(vcm) v(hold) v(vdd) v(tk) v(adc) i(vsup)
* Power-up from rest: every node starts at zero with the supply
tran 5n 59.2u uic
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
let tend = time[length(time) - 1]

* A failed measurement keeps its old value, so each starts below zero
let trise = -1
let thold = -1
let thold6 = -1
let thold7 = -1
meas tran trise when v(hold)=$&half rise=1 td=30u
meas tran thold when v(hold)=$&half fall=1 td=30u
meas tran thold6 when v(hold)=$&half fall=2 td=30u
meas tran thold7 when v(hold)=$&half fall=3 td=30u

* Fifth conversion, fixed load
let held = -1
let vo = -1
let vo6 = -1
let vo7 = -1
if (thold > trise) & (trise > 0) & (tend > 59.1u)
  let tread = thold - 20n
  let tstart = thold - 8u
  meas tran vo find v(vout) at=$&tread
  meas tran vc find v(vcm) at=$&tread
  meas tran tk find v(tk) at=$&tread
  meas tran iavg avg i(vsup) from=$&tstart to=$&thold
end
if vo > 0
  let expected = 8 * 8.617333e-5 * tk * ln(8)
  let error = (vo - vc - expected) * 1000
  let idd = -iavg * 1e6
  let held = (vo - vc) * 1000
  echo "held_mv = $&held"
  echo "error_mv = $&error"
  echo "idd_ua = $&idd"
end

* Sixth and seventh conversions, shared ADC precharged to 0 V and to VDD
if (held > 0) & (thold6 > thold + 7.9u) & (thold7 > thold6 + 7.9u)
  let tread6 = thold6 - 20n
  let tread7 = thold7 - 20n
  meas tran vo6 find v(adc) at=$&tread6
  meas tran vc6 find v(vcm) at=$&tread6
  meas tran vo7 find v(adc) at=$&tread7
  meas tran vc7 find v(vcm) at=$&tread7
end
if (vo6 > 0) & (vo7 > 0)
  let shared0 = (vo6 - vc6) * 1000 - held
  let shared1 = (vo7 - vc7) * 1000 - held
  echo "adc_shared_mv = $&shared0"
  echo "adc_shared_mv = $&shared1"
end
.endc
.end
