Oshtrim bias start-up after supply ramps and an enable pulse
.include spice/opamp.spice

Vcm cm0 0 {vcm}

* supply ramp in 1 us
Vsupa vsa 0 pwl(0 0 1u {vdd})
Rsupa vsa vdda 10
Vena ena0 0 pwl(0 0 1u {vdd})
Rena ena0 ena 1k
Rhia vsa hia 1k
Xba vdda 0 ena pba nba bias
Xfa vdda 0 pba hia da frontend
XCa da xa cap_cmim w=51.6u l=51.6u
Rcma cm0 xa 10k
Xpa pa pba vdda vdda sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
Vpa pa 0 0
* op-amp on PB, a follower of VCM with its output load
Xopa vdda 0 pba xa outa outa 0 opamp
Xloada outa 0 cap_cmim w=31.6u l=31.6u

* supply ramp in 100 us
Vsupb vsb 0 pwl(0 0 100u {vdd})
Rsupb vsb vddb 10
Venb enb0 0 pwl(0 0 100u {vdd})
Renb enb0 enb 1k
Rhib vsb hib 1k
Xbb vddb 0 enb pbb nbb bias
Xfb vddb 0 pbb hib db frontend
XCb db xb cap_cmim w=51.6u l=51.6u
Rcmb cm0 xb 10k
Xpb pb pbb vddb vddb sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
Vpb pb 0 0
* op-amp on PB, a follower of VCM with its output load
Xopb vddb 0 pbb xb outb outb 0 opamp
Xloadb outb 0 cap_cmim w=31.6u l=31.6u

* enable low for 1 us at a steady supply
Vsupc vsc 0 {vdd}
Rsupc vsc vddc 10
Venc enc0 0 pwl(0 {vdd} 120u {vdd} 120.002u 0 121u 0 121.002u {vdd})
Renc enc0 enc 1k
Rhic vsc hic 1k
Xbc vddc 0 enc pbc nbc bias
Xfc vddc 0 pbc hic dc frontend
XCc dc xc cap_cmim w=51.6u l=51.6u
Rcmc cm0 xc 10k
Xpc pc pbc vddc vddc sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
Vpc pc 0 0
* op-amp on PB, a follower of VCM with its output load
Xopc vddc 0 pbc xc outc outc 0 opamp
Xloadc outc 0 cap_cmim w=31.6u l=31.6u

.control
set num_threads=1
save i(vpa) i(vpb) i(vpc)
tran 20n 160u

* settled once the probe unit stays within 2% of its final current
let done = 0
let worst = 0
let fin_a = 1e99
let fin_b = 1e99
let fin_c = 1e99
meas tran fin_a find i(vpa) at=100u
meas tran fin_b find i(vpb) at=158u
meas tran fin_c find i(vpc) at=158u
let rel_a = abs(i(vpa) / fin_a - 1)
let rel_b = abs(i(vpb) / fin_b - 1)
let rel_c = abs(i(vpc) / fin_c - 1)
let t_a = 1e99
let t_b = 1e99
let t_c = 1e99
meas tran t_a when rel_a=0.02 cross=last
meas tran t_b when rel_b=0.02 cross=last
meas tran t_c when rel_c=0.02 cross=last

* a bias left in its zero-current state gives no figure
if (fin_a lt 1e98) & (fin_a gt 0.2u) & (t_a lt 1e98)
  let ramp1 = 1e6 * (t_a - 1u)
  if ramp1 lt 0
    let ramp1 = 0
  end
  let ua = 1e6 * fin_a
  echo "ramp1_us = $&ramp1"
  echo "ramp1_final_ua = $&ua"
  let worst = ramp1
  let done = done + 1
end
if (fin_b lt 1e98) & (fin_b gt 0.2u) & (t_b lt 1e98)
  let ramp100 = 1e6 * (t_b - 100u)
  if ramp100 lt 0
    let ramp100 = 0
  end
  let ua = 1e6 * fin_b
  echo "ramp100_us = $&ramp100"
  echo "ramp100_final_ua = $&ua"
  if ramp100 gt worst
    let worst = ramp100
  end
  let done = done + 1
end
if (fin_c lt 1e98) & (fin_c gt 0.2u) & (t_c lt 1e98)
  let en = 1e6 * (t_c - 121.002u)
  if en lt 0
    let en = 0
  end
  let ua = 1e6 * fin_c
  echo "en_us = $&en"
  echo "en_final_ua = $&ua"
  if en gt worst
    let worst = en
  end
  let done = done + 1
end
if done eq 3
  echo "startup_us = $&worst"
end
.endc
.end
