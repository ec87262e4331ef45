Oshtrim diode slope, 8x and 1x at -20, 30 and 110 C

* supply and enable
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Ven en0 0 {vdd}
Ren en0 en 1k

* bias and front end, HI high then low through a buffer's impedance
Xb vdd 0 en pb nb bias
Vhi hi0 0 pwl(0 {vdd} 15u {vdd} 15.002u 0)
Rhi hi0 hi 1k
Xf vdd 0 pb hi d frontend

* Cin to the op-amp input, held at VCM
XCin d x cap_cmim w=51.6u l=51.6u
Vcm cm0 0 {vcm}
Rcm cm0 x 10k

.control
set num_threads=1
save v(d)
let count = 0

foreach t -20 30 110
  option temp=$t
  tran 20n 30u
  let vd8 = 1e99
  let vd1 = 1e99
  meas tran vd8 find v(d) at=14.9u
  meas tran vd1 find v(d) at=29.9u
  * a bias stuck at zero current leaves no sensible difference
  if (vd8 lt 1e98) & (vd1 lt 1e98)
    let dvbe = vd8 - vd1
    if (dvbe gt 0.02) & (dvbe lt 0.12)
      set dvbe_$t = "$&dvbe"
      let count = count + 1
    end
  end
end

* Fit over all three temperatures
setplot const
if count eq 3
  let kq = 8.617333e-5
  let tk = vector(3)
  let tk[0] = 253.15
  let tk[1] = 303.15
  let tk[2] = 383.15
  let x = vector(3)
  let x[0] = $dvbe_-20
  let x[1] = $dvbe_30
  let x[2] = $dvbe_110
  let y = 8 * kq * tk * ln(8)

  let err = 1000 * (8 * x - y)
  let em20 = err[0]
  let e30 = err[1]
  let e110 = err[2]
  echo "err_m20_mv = $&em20"
  echo "err_30_mv = $&e30"
  echo "err_110_mv = $&e110"

  * least squares y = gain * x + step
  let xm = mean(x)
  let ym = mean(y)
  let gain = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
  let step = 1000 * (ym - gain * xm)
  echo "gain = $&gain"
  echo "step_mv = $&step"

  let dm20 = 1000 * x[0]
  let d30 = 1000 * x[1]
  let d110 = 1000 * x[2]
  echo "dvbe_m20_mv = $&dm20"
  echo "dvbe_30_mv = $&d30"
  echo "dvbe_110_mv = $&d110"
end
.endc
.end
