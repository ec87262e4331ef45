Oshtrim trim step: codes -32 and +31 against code 0, one mismatch sample a run
.include spice/core.spice
.include spice/macro.spice
.include benches/phases.spice

* Supply, VCM and EN through their source resistances
Vsup sup 0 {vdd}
Rsup sup vdd 10
Vref ref 0 {vcm}
Rref ref vcm 10k
Ven ensrc 0 {vdd}
Ren ensrc en 1k

* Trim code pins, set between runs
.param bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
Vt5 c5 0 {bit5*vdd}
Vt4 c4 0 {bit4*vdd}
Vt3 c3 0 {bit3*vdd}
Vt2 c2 0 {bit2*vdd}
Vt1 c1 0 {bit1*vdd}
Vt0 c0 0 {bit0*vdd}
Rt5 c5 t5 1k
Rt4 c4 t4 1k
Rt3 c3 t3 1k
Rt2 c2 t2 1k
Rt1 c1 t1 1k
Rt0 c0 t0 1k

Xdut vdd 0 vcm vout en rstl azl hil fbl t5 t4 t3 t2 t1 t0 macro
Xload vout 0 cap_cmim w=31.6u l=31.6u

* Start with S_az open, as every reset edge finds it
* The AZ driver's hold path is a latch, and at the DC point in the first half of reset
* either state is a solution. With S_az closed there, S_fb and S_az tie VOUT to VCM, and
* the first conversion read about 1 mV apart between runs of one mismatch sample at
* slow. A nodeset did not hold through gmin stepping, so S_az's gate is held low while
* the DC point is found.
.ic v(xdut.xcore.gaz)=0

.control
set num_threads=1
save v(vout) v(vcm)

* Three runs of the same part from the same start, each read 2 us after the first
* amplify edge, so whatever the start leaves in the held output cancels in the
* differences. Each held value is kept in a shell variable, since every run starts a
* new plot.
set held0 = -1
set heldm32 = -1
set heldp31 = -1

tran 5n 4.1u
let vo = -1
meas tran vo find v(vout) at=3.98u
meas tran vc find v(vcm) at=3.98u
if vo > 0
  let held = vo - vc
  set held0 = "$&held"
end

* Code -32
alterparam bit5=1
reset
tran 5n 4.1u
let vo = -1
meas tran vo find v(vout) at=3.98u
meas tran vc find v(vcm) at=3.98u
if vo > 0
  let held = vo - vc
  set heldm32 = "$&held"
end

* Code +31
alterparam bit5=0
alterparam bit4=1
alterparam bit3=1
alterparam bit2=1
alterparam bit1=1
alterparam bit0=1
reset
tran 5n 4.1u
let vo = -1
meas tran vo find v(vout) at=3.98u
meas tran vc find v(vcm) at=3.98u
if vo > 0
  let held = vo - vc
  set heldp31 = "$&held"
end

let h0 = $held0
let hm32 = $heldm32
let hp31 = $heldp31
if (h0 > 0) & (hm32 > 0)
  let stepm32 = (hm32 - h0) / -32 * 1000
  echo "step_m32_mv = $&stepm32"
end
if (h0 > 0) & (hp31 > 0)
  let stepp31 = (hp31 - h0) / 31 * 1000
  echo "step_p31_mv = $&stepp31"
end
.endc
.end
