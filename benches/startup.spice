Oshtrim bias start-up after supply ramps and an enable pulse
.include spice/core.spice
.include spice/macro.spice

* Each case is the whole macro, so PB and NB carry the op-amp, the front end and
* the three drivers as they do in the chip. The phase pins sit in the reset state,
* where the logic holds them until EN and RST_N are released.
Vcm cm0 0 {vcm}

* supply ramp in 1 us
Vsupa vsa 0 pwl(0 0 1u {vdd})
Rsupa vsa vdda 10
Vena ena0 0 pwl(0 0 1u {vdd})
Rena ena0 ena 1k
Rrsta vsa rsta 1k
Raza vsa aza 1k
Rhia vsa hia 1k
Rfba fba 0 1k
Rcma cm0 vcma 10k
Xma vdda 0 vcma outa ena rsta aza hia fba 0 0 0 0 0 0 macro
Xloada outa 0 cap_cmim w=31.6u l=31.6u

* supply ramp in 100 us
Vsupb vsb 0 pwl(0 0 100u {vdd})
Rsupb vsb vddb 10
Venb enb0 0 pwl(0 0 100u {vdd})
Renb enb0 enb 1k
Rrstb vsb rstb 1k
Razb vsb azb 1k
Rhib vsb hib 1k
Rfbb fbb 0 1k
Rcmb cm0 vcmb 10k
Xmb vddb 0 vcmb outb enb rstb azb hib fbb 0 0 0 0 0 0 macro
Xloadb outb 0 cap_cmim w=31.6u l=31.6u

* enable low for 1 us at a steady supply, long after a 1 us ramp
Vsupc vsc 0 pwl(0 0 1u {vdd})
Rsupc vsc vddc 10
Venc enc0 0 pwl(0 0 1u {vdd} 120u {vdd} 120.002u 0 121u 0 121.002u {vdd})
Renc enc0 enc 1k
Rrstc vsc rstc 1k
Razc vsc azc 1k
Rhic vsc hic 1k
Rfbc fbc 0 1k
Rcmc cm0 vcmc 10k
Xmc vddc 0 vcmc outc enc rstc azc hic fbc 0 0 0 0 0 0 macro
Xloadc outc 0 cap_cmim w=31.6u l=31.6u

.control
set num_threads=1
save @n.xma.xbias.xmp3.nsg13_lv_pmos[ids] @n.xma.xfe.xmu0.nsg13_lv_pmos[ids]
+ @n.xmb.xbias.xmp3.nsg13_lv_pmos[ids] @n.xmb.xfe.xmu0.nsg13_lv_pmos[ids]
+ @n.xmc.xbias.xmp3.nsg13_lv_pmos[ids] @n.xmc.xfe.xmu0.nsg13_lv_pmos[ids]
* From rest: with the supply at zero the whole macro has no operating point
tran 20n 160u uic

* Probes: the bias's own NB leg and the front end's always-on unit, both PB
* units. A case has started once both stay within 2% of their final currents,
* and a bias left in its zero-current state gives no figure.
let done = 0
let worst = 0

* case a: 1 us ramp
let bias = @n.xma.xbias.xmp3.nsg13_lv_pmos[ids]
let unit = @n.xma.xfe.xmu0.nsg13_lv_pmos[ids]
let fin_bias = 1e99
let fin_unit = 1e99
let t_bias = 1e99
let t_unit = 1e99
meas tran fin_bias find bias at=100u
meas tran fin_unit find unit at=100u
if (abs(fin_bias) gt 0.2u) & (abs(fin_unit) gt 0.2u) & (fin_bias lt 1e98) & (fin_unit lt 1e98)
  let rel_bias = abs(bias / fin_bias - 1)
  let rel_unit = abs(unit / fin_unit - 1)
  meas tran t_bias when rel_bias=0.02 cross=last
  meas tran t_unit when rel_unit=0.02 cross=last
end
if (t_bias lt 1e98) & (t_unit lt 1e98)
  let settled = t_bias
  if t_unit gt settled
    let settled = t_unit
  end
  let ramp1 = 1e6 * (settled - 1u)
  if ramp1 lt 0
    let ramp1 = 0
  end
  let ua = 1e6 * abs(fin_unit)
  echo "ramp1_us = $&ramp1"
  echo "ramp1_final_ua = $&ua"
  if ramp1 gt worst
    let worst = ramp1
  end
  let done = done + 1
end

* case b: 100 us ramp
let bias = @n.xmb.xbias.xmp3.nsg13_lv_pmos[ids]
let unit = @n.xmb.xfe.xmu0.nsg13_lv_pmos[ids]
let fin_bias = 1e99
let fin_unit = 1e99
let t_bias = 1e99
let t_unit = 1e99
meas tran fin_bias find bias at=158u
meas tran fin_unit find unit at=158u
if (abs(fin_bias) gt 0.2u) & (abs(fin_unit) gt 0.2u) & (fin_bias lt 1e98) & (fin_unit lt 1e98)
  let rel_bias = abs(bias / fin_bias - 1)
  let rel_unit = abs(unit / fin_unit - 1)
  meas tran t_bias when rel_bias=0.02 cross=last
  meas tran t_unit when rel_unit=0.02 cross=last
end
if (t_bias lt 1e98) & (t_unit lt 1e98)
  let settled = t_bias
  if t_unit gt settled
    let settled = t_unit
  end
  let ramp100 = 1e6 * (settled - 100u)
  if ramp100 lt 0
    let ramp100 = 0
  end
  let ua = 1e6 * abs(fin_unit)
  echo "ramp100_us = $&ramp100"
  echo "ramp100_final_ua = $&ua"
  if ramp100 gt worst
    let worst = ramp100
  end
  let done = done + 1
end

* case c: enable pulse
let bias = @n.xmc.xbias.xmp3.nsg13_lv_pmos[ids]
let unit = @n.xmc.xfe.xmu0.nsg13_lv_pmos[ids]
let fin_bias = 1e99
let fin_unit = 1e99
let t_bias = 1e99
let t_unit = 1e99
meas tran fin_bias find bias at=158u
meas tran fin_unit find unit at=158u
if (abs(fin_bias) gt 0.2u) & (abs(fin_unit) gt 0.2u) & (fin_bias lt 1e98) & (fin_unit lt 1e98)
  let rel_bias = abs(bias / fin_bias - 1)
  let rel_unit = abs(unit / fin_unit - 1)
  meas tran t_bias when rel_bias=0.02 cross=last
  meas tran t_unit when rel_unit=0.02 cross=last
end
if (t_bias lt 1e98) & (t_unit lt 1e98)
  let settled = t_bias
  if t_unit gt settled
    let settled = t_unit
  end
  let en = 1e6 * (settled - 121.002u)
  if en lt 0
    let en = 0
  end
  let ua = 1e6 * abs(fin_unit)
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
