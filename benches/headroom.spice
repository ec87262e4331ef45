Oshtrim mirror headroom and 1x/8x current ratio
.include spice/opamp.spice

* supply and enable
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Ven en0 0 {vdd}
Ren en0 en 1k

* bias and front end, HI from a held level through a buffer's impedance
Xb vdd 0 en pb nb bias
Vhi hi0 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
Rhi hi0 hi 1k
Xf vdd 0 pb hi d frontend

* Cin to the op-amp input, held at VCM
XCin d x cap_cmim w=51.6u l=51.6u
Vcm cm0 0 {vcm}
Rcm cm0 x 10k

* The op-amp on PB, as a follower of VCM with its output load
Xop vdd 0 pb x out out 0 opamp
Xload out 0 cap_cmim w=31.6u l=31.6u

.control
set num_threads=1
save v(d) v(vdd) v(xf.s7)
+ @n.xf.xmu0.nsg13_lv_pmos[vdss] @n.xf.xmu1.nsg13_lv_pmos[vdss] @n.xf.xmu7.nsg13_lv_pmos[vdss]
+ @n.xf.xmu0.nsg13_lv_pmos[ids] @n.xf.xmu1.nsg13_lv_pmos[ids]
+ @n.xf.xmu2.nsg13_lv_pmos[ids] @n.xf.xmu3.nsg13_lv_pmos[ids]
+ @n.xf.xmu4.nsg13_lv_pmos[ids] @n.xf.xmu5.nsg13_lv_pmos[ids]
+ @n.xf.xmu6.nsg13_lv_pmos[ids] @n.xf.xmu7.nsg13_lv_pmos[ids]

* Saturation margin at the corner's own temperature, diode at 8 units
tran 20n 20u

* Vsd,sat is PSP's own vdss output, read through the instance path
let vsd_fixed = v(vdd) - v(d)
let vsd_steered = v(vdd) - v(xf.s7)
let sat_fixed = abs(@n.xf.xmu0.nsg13_lv_pmos[vdss])
let sat_steered = abs(@n.xf.xmu1.nsg13_lv_pmos[vdss])
let m_fixed = 1000 * (vsd_fixed - sat_fixed)
let m_steered = 1000 * (vsd_steered - sat_steered)
let margin_fixed_mv = 1e99
let margin_steered_mv = 1e99
meas tran margin_fixed_mv find m_fixed at=9.9u
meas tran margin_steered_mv find m_steered at=9.9u
if (margin_fixed_mv lt 1e98) & (margin_steered_mv lt 1e98)
  let margin = margin_fixed_mv
  if margin_steered_mv lt margin
    let margin = margin_steered_mv
  end
  echo "margin_mv = $&margin"
end

* Diode current ratio, 8 I(1x) / I(8x), at both ends of the range
* The diode current is the sum of the unit drain currents, since the steering
* switch on the replica side is off at 8x and Cin carries no DC.
foreach t -20 110
  option temp=$t
  tran 20n 20u
  let i_fixed = @n.xf.xmu0.nsg13_lv_pmos[ids]
  let i_all = i_fixed + @n.xf.xmu1.nsg13_lv_pmos[ids] + @n.xf.xmu2.nsg13_lv_pmos[ids]
  + + @n.xf.xmu3.nsg13_lv_pmos[ids] + @n.xf.xmu4.nsg13_lv_pmos[ids]
  + + @n.xf.xmu5.nsg13_lv_pmos[ids] + @n.xf.xmu6.nsg13_lv_pmos[ids]
  + + @n.xf.xmu7.nsg13_lv_pmos[ids]
  let i8 = 1e99
  let i1 = 1e99
  meas tran i8 find i_all at=9.9u
  meas tran i1 find i_fixed at=19.9u
  if (i8 lt 1e98) & (i1 lt 1e98) & (abs(i8) gt 0.2u)
    let ratio = 8 * i1 / i8
    set ratio_$t = "$&ratio"
  end
end

if $?ratio_-20
  echo "ratio_m20 = $ratio_-20"
end
if $?ratio_110
  echo "ratio_110 = $ratio_110"
end
.endc
.end
