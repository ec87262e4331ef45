Oshtrim sampled output noise, estimated from .noise
.include spice/opamp.spice
.include spice/driver.spice
* ngspice has no periodic noise analysis, so each sampled quantity comes from a
* .noise run in the configuration it is sampled in. Every spectrum goes to a file
* in the run folder, and benches/noise_post.py integrates and sums them.

* Core around X with the op-amp and the output load
* BOT takes the bottom plates of Cfix and the trim bridge.
.subckt array VDD VSS PB D VCM INP BOT OUT X Y GRST GAZ GFB GFBB
XCin1 X D cap_cmim w=18.2u l=18.2u
XCin2 X D cap_cmim w=18.2u l=18.2u
XCin3 X D cap_cmim w=18.2u l=18.2u
XCin4 X D cap_cmim w=18.2u l=18.2u
XCin5 X D cap_cmim w=18.2u l=18.2u
XCin6 X D cap_cmim w=18.2u l=18.2u
XCin7 X D cap_cmim w=18.2u l=18.2u
XCin8 X D cap_cmim w=18.2u l=18.2u
XCf X Y cap_cmim w=18.2u l=18.2u
XCg X Y cap_cmim w=5.1u l=5.1u
XCfix X BOT cap_cmim w=3.45u l=3.45u
XCtrim X BOT cap_cmim w=5.7u l=5.7u

Xsrst X GRST OUT VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsaz Y GAZ VCM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsfbn Y GFB OUT VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xsfbp Y GFBB OUT VDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* The reset Miller capacitor follows S_az's gate, which matches the core's STEPB in both states
Xamp VDD VSS PB INP X OUT GAZ opamp

XCl OUT VSS cap_cmim w=31.6u l=31.6u
Cwx X VSS 30f
Cwy Y VSS 20f
Cwo OUT VSS 30f
Cwd D VSS 50f
.ends array

* VCM pin: 10 kOhm source and the macro's 30 pF
.subckt vcmpin VSS VCM
Vref ref0 VSS dc {vcm}
Rref ref0 VCM 10k
XCd VCM VSS cap_cmim w=141.4u l=141.4u
.ends vcmpin

.subckt vcmquiet VSS VCM
Vref ref0 VSS dc {vcm}
Rref ref0 VCM 10k noisy=0
XCd VCM VSS cap_cmim w=141.4u l=141.4u
.ends vcmquiet

* Diode replaced by its small-signal resistance, without noise
.subckt diodequiet VSS D vd=0.7 rd=3.3k
Vd d0 VSS dc {vd}
Rd d0 D {rd} noisy=0
.ends diodequiet

* Bias with the macro's own load: front end, the op-amp in the array, and the
* three switch drivers on NB, which also drive the array's gates. Every
* configuration has one, since a shared bias would carry several times the
* macro's gate load on PB and narrow its noise.
.subckt side VDD VSS EN HI RST AZ FB PB NB D GRST GAZ GFB GFBB
Xb VDD VSS EN PB NB bias
Xf VDD VSS PB HI D frontend
Xdrst VDD VSS NB RST VSS GRST GRSTB driver fall=1
Xdaz VDD VSS NB AZ GRST GAZ GAZB driver fall=8 delay=10f
Xdfb VDD VSS NB FB VSS GFB GFBB driver fall=8 delay=10f
Cwpb PB VSS 50f
Cwnb NB VSS 20f
.ends side

* Supply and enable
Vsup sup 0 dc {vdd}
Rsup sup vdd 10
Ven en0 0 dc {vdd}
Ren en0 en 1k

* Phase levels through a buffer's impedance
Vhigh high0 0 dc {vdd}
Rhigh high0 high 1k
Vlow low0 0 dc 0
Rlow low0 low 1k

* Input source that .noise asks for, tied to nothing else
Vin in 0 dc 0 ac 1
Rin in 0 1k noisy=0

* Charge left on the X island at the end of reset, as a step at VOUT:
* Y - gx X + gd D + kb VCM. The weights gx and gd are node voltages set from the
* gains measured below, so the noise analysis sees them as constants. kb is
* (Cfix + trim bridge)/(Cf + Cg), whose bottom plates sit at VCM in reset.
Vwx wx 0 dc 8.9
Vwd wd 0 dc 7.5
.param kb = 0.125

* Every configuration comes twice or three times: once with the diode and the
* VCM pin quiet, and once with each of them real. The post subtracts the quiet
* run's power to get the diode and VCM terms on their own.

* Reset, quiet diode and VCM: op-amp and switches
Xsrq vdd 0 en high high high low pbrq nbrq dfrq grstrq gazrq gfbrq gfbbrq side
Xdrq 0 drq diodequiet vd=0.75 rd=3.3k
Xvrq 0 vcmrq vcmquiet
Xarq vdd 0 pbrq drq vcmrq vcmrq vcmrq outrq xrq yrq grstrq gazrq gfbrq gfbbrq array
Bqrq qrq 0 V = v(yrq) - v(wx)*v(xrq) + v(wd)*v(drq) + {kb}*v(vcmrq)

* Reset, real diode at eight units
Xsrd vdd 0 en high high high low pbrd nbrd drd grstrd gazrd gfbrd gfbbrd side
Xvrd 0 vcmrd vcmquiet
Xard vdd 0 pbrd drd vcmrd vcmrd vcmrd outrd xrd yrd grstrd gazrd gfbrd gfbbrd array
Bqrd qrd 0 V = v(yrd) - v(wx)*v(xrd) + v(wd)*v(drd) + {kb}*v(vcmrd)

* Reset, real VCM pin
Xsrv vdd 0 en high high high low pbrv nbrv dfrv grstrv gazrv gfbrv gfbbrv side
Xdrv 0 drv diodequiet vd=0.75 rd=3.3k
Xvrv 0 vcmrv vcmpin
Xarv vdd 0 pbrv drv vcmrv vcmrv vcmrv outrv xrv yrv grstrv gazrv gfbrv gfbbrv array
Bqrv qrv 0 V = v(yrv) - v(wx)*v(xrv) + v(wd)*v(drv) + {kb}*v(vcmrv)

* Hold, quiet diode and VCM: op-amp noise at VOUT, and the two gains
* X floats in amplify, so a DC path that is open at these frequencies holds it
* at VCM + Vos with VOUT at its held level.
Xshq vdd 0 en low low low high pbhq nbhq dfhq grsthq gazhq gfbhq gfbbhq side
Vgd dhq0 0 dc 0.68 ac 0
Rgd dhq0 dhq 26.6k noisy=0
Xvhq 0 vcmhq vcmquiet
Vgx inphq vcmhq dc 0 ac 1
Xahq vdd 0 pbhq dhq vcmhq inphq 0 outhq xhq yhq grsthq gazhq gfbhq gfbbhq array
Lxhq xhq xdchq 1e9
Bxhq xdchq 0 V = v(outhq) - 8*1.380649e-23*(temper+273.15)/1.602176634e-19*ln(8)

* Hold, real diode at one unit
Xshd vdd 0 en low low low high pbhd nbhd dhd grsthd gazhd gfbhd gfbbhd side
Xvhd 0 vcmhd vcmquiet
Xahd vdd 0 pbhd dhd vcmhd vcmhd 0 outhd xhd yhd grsthd gazhd gfbhd gfbbhd array
Lxhd xhd xdchd 1e9
Bxhd xdchd 0 V = v(outhd) - 8*1.380649e-23*(temper+273.15)/1.602176634e-19*ln(8)

* Hold, real VCM pin
Xshv vdd 0 en low low low high pbhv nbhv dfhv grsthv gazhv gfbhv gfbbhv side
Xdhv 0 dhv diodequiet vd=0.68 rd=26.6k
Xvhv 0 vcmhv vcmpin
Xahv vdd 0 pbhv dhv vcmhv vcmhv 0 outhv xhv yhv grsthv gazhv gfbhv gfbbhv array
Lxhv xhv xdchv 1e9
Bxhv xdchv 0 V = v(outhv) - 8*1.380649e-23*(temper+273.15)/1.602176634e-19*ln(8)

* Start the floating islands near their held levels
.nodeset v(xhq)=0.3 v(outhq)=0.75 v(xhd)=0.3 v(outhd)=0.75 v(xhv)=0.3 v(outhv)=0.75

* Start every PB one Vsg below the supply
* With six biases and no start point the operating point failed at slow, gmin and
* source stepping included.
.nodeset v(pbrq)={vdd-0.5} v(pbrd)={vdd-0.5} v(pbrv)={vdd-0.5}
.nodeset v(pbhq)={vdd-0.5} v(pbhd)={vdd-0.5} v(pbhv)={vdd-0.5}

* rppd into an ideal 0.5 pF, whose noise must come to kT/C
Vrp rp0 0 dc 0
XRp rp0 rp 0 rppd w=1u l=20u
Cp rp 0 0.5p

.control
set num_threads=1
op

* Gains at 1 kHz: X offset to VOUT, then D to VOUT
ac lin 1 1k 1k
let gain = mag(v(outhq))
set gx = $&gain
alter vgx acmag=0
alter vgd acmag=1
ac lin 1 1k 1k
let gain = mag(v(outhq))
set gd = $&gain
echo "$gx $gd" > gains.txt
alter vwx dc=$gx
alter vwd dc=$gd

* Spectra to 10 GHz, far beyond every bandwidth here
noise v(qrq) vin dec 20 1k 10g
setplot previous
wrdata reset_quiet.txt onoise_spectrum
noise v(qrd) vin dec 20 1k 10g
setplot previous
wrdata reset_diode.txt onoise_spectrum
noise v(qrv) vin dec 20 1k 10g
setplot previous
wrdata reset_vcm.txt onoise_spectrum
noise v(outhq) vin dec 20 1k 10g
setplot previous
wrdata hold_quiet.txt onoise_spectrum
noise v(outhd) vin dec 20 1k 10g
setplot previous
wrdata hold_diode.txt onoise_spectrum
noise v(outhv) vin dec 20 1k 10g
setplot previous
wrdata hold_vcm.txt onoise_spectrum
noise v(rp) vin dec 20 1k 10g
setplot previous
wrdata rppd.txt onoise_spectrum
.endc
.end
