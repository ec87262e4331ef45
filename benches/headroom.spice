Oshtrim mirror headroom and ratio, frontend at 8x then 1x

* supply and enable
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Ven en0 0 {vdd}
Ren en0 en 1k

* bias and front end, HI from a held level through a buffer's impedance
Xb vdd 0 en pb nb bias
Vhi hi0 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
Rhi hi0 hi 1k
Xf vdd 0 pb hi d frontend

* Cin to the op-amp input, held at VCM
XCin d x cap_cmim w=51.6u l=51.6u
Vcm cm0 0 {vcm}
Rcm cm0 x 10k

* 29 op-amp units on PB
XL1 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL2 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL3 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL4 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL5 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL6 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL7 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL8 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL9 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL10 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL11 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL12 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL13 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL14 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL15 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL16 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL17 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL18 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL19 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL20 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL21 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL22 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL23 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL24 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL25 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL26 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL27 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL28 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XL29 0 pb vdd vdd sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

.control
set num_threads=1
save v(d) v(vdd) v(xf.s7)
+ @n.xf.xmu0.nsg13_lv_pmos[vdss] @n.xf.xmu1.nsg13_lv_pmos[vdss]
+ @n.xf.xmu0.nsg13_lv_pmos[ids] @n.xf.xmu1.nsg13_lv_pmos[ids]
+ @n.xf.xmu2.nsg13_lv_pmos[ids] @n.xf.xmu3.nsg13_lv_pmos[ids]
+ @n.xf.xmu4.nsg13_lv_pmos[ids] @n.xf.xmu5.nsg13_lv_pmos[ids]
+ @n.xf.xmu6.nsg13_lv_pmos[ids] @n.xf.xmu7.nsg13_lv_pmos[ids]
tran 20n 40u

* Vsd,sat is PSP's own vdss operating-point output, read by device name
let vsd0 = v(vdd) - v(d)
let vsd1 = v(vdd) - v(xf.s7)
let sat0 = @n.xf.xmu0.nsg13_lv_pmos[vdss]
let sat1 = @n.xf.xmu1.nsg13_lv_pmos[vdss]
let u0 = @n.xf.xmu0.nsg13_lv_pmos[ids]
let usum = u0 + @n.xf.xmu1.nsg13_lv_pmos[ids] + @n.xf.xmu2.nsg13_lv_pmos[ids]
+ + @n.xf.xmu3.nsg13_lv_pmos[ids] + @n.xf.xmu4.nsg13_lv_pmos[ids]
+ + @n.xf.xmu5.nsg13_lv_pmos[ids] + @n.xf.xmu6.nsg13_lv_pmos[ids]
+ + @n.xf.xmu7.nsg13_lv_pmos[ids]

* sentinels: a failed meas keeps the old value
let vsd0_8 = 1e99
let vsd1_8 = 1e99
let sat0_8 = 1e99
let sat1_8 = 1e99
let u0_8 = 1e99
let u0_1 = 1e99
let usum_8 = 1e99
meas tran vsd0_8 find vsd0 at=19.9u
meas tran vsd1_8 find vsd1 at=19.9u
meas tran sat0_8 find sat0 at=19.9u
meas tran sat1_8 find sat1 at=19.9u
meas tran u0_8 find u0 at=19.9u
meas tran usum_8 find usum at=19.9u
meas tran u0_1 find u0 at=39.9u

let ok = (vsd0_8 lt 1e98) & (vsd1_8 lt 1e98) & (sat0_8 lt 1e98) & (sat1_8 lt 1e98)
if ok
  let m0 = vsd0_8 - abs(sat0_8)
  let m1 = vsd1_8 - abs(sat1_8)
  let margin = 1000 * m0
  if m1 lt m0
    let margin = 1000 * m1
  end
  echo "margin_mv = $&margin"
  let marg0 = 1000 * m0
  let marg1 = 1000 * m1
  echo "margin_fixed_mv = $&marg0"
  echo "margin_steered_mv = $&marg1"
end
let ok = (u0_8 lt 1e98) & (u0_1 lt 1e98) & (usum_8 lt 1e98)
if ok
  let r8 = 100 * (8 * u0_8 / usum_8 - 1)
  let r1 = 100 * (8 * u0_1 / usum_8 - 1)
  let unit = 1e6 * usum_8 / 8
  echo "ratio_8x_pct = $&r8"
  echo "ratio_1x_pct = $&r1"
  echo "unit_ua = $&unit"
end
.endc
.end
