Oshtrim core switches: on-resistance over each switch's node voltage range

* Sizes are copies of those in spice/core.spice and spice/trim.spice

* Supply, and the gates held on through a driver's output resistance
Vsup sup 0 {vdd}
Rsup sup vdd 10
Rgn vdd gon 1k
Rgp 0 gonb 1k

* Common-mode sweep, each switch 5 mV across
Vnode node 0 {vcm}

* S_rst, X to VOUT
Vrsta rsta0 node 2.5m
Vrstb node rstb0 2.5m
Rrsta rsta0 rsta 100
Rrstb rstb rstb0 100
Xsrst rsta gon rstb 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* S_az, Y to VCM
Vaza aza0 node 2.5m
Vazb node azb0 2.5m
Raza aza0 aza 100
Razb azb azb0 100
Xsaz aza gon azb 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Trim reset, T to VCM through three devices in series
Vtra tra0 node 2.5m
Vtrb node trb0 2.5m
Rtra tra0 tra 100
Rtrb trb trb0 100
Xstrim1 tra gon trm1 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xstrim2 trm1 gon trm2 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xstrim3 trm2 gon trb 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* S_fb, Y to VOUT, PMOS well at VDD
Vfba fba0 node 2.5m
Vfbb node fbb0 2.5m
Rfba fba0 fba 100
Rfbb fbb fbb0 100
Xsfbn fba gon fbb 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xsfbp fba gonb fbb vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u

.control
set num_threads=1
save rsta rstb aza azb tra trb fba fbb i(vrsta) i(vaza) i(vtra) i(vfba)
dc vnode 0.28 0.90 5m

* Resistance from the voltage across the switch itself, so the 100 Ohm sources drop out
let rrst = abs((v(rsta) - v(rstb)) / i(vrsta))
let raz = abs((v(aza) - v(azb)) / i(vaza))
let rtr = abs((v(tra) - v(trb)) / i(vtra))
let rfb = abs((v(fba) - v(fbb)) / i(vfba))

let rst_ohm = -1
let az_ohm = -1
let trim_ohm = -1
meas dc rst_ohm find rrst at=0.3
meas dc az_ohm find raz at=0.3
meas dc trim_ohm find rtr at=0.3
if rst_ohm > 0
  let rst_k = rst_ohm / 1000
  echo "rst_kohm = $&rst_k"
end
if az_ohm > 0
  let az_k = az_ohm / 1000
  echo "az_kohm = $&az_k"
end
if trim_ohm > 0
  let trim_k = trim_ohm / 1000
  echo "trim_kohm = $&trim_k"
end

* Worst of the feedback gate over the output window
let fbmax = vecmax(rfb) / 1000
let fbmin = vecmin(rfb) / 1000
if fbmin > 0
  echo "fb_max_kohm = $&fbmax"
end
.endc
.end
