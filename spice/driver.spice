* Current-starved switch driver
.subckt driver VDD VSS NB IN WAIT OUT OUTB fall=1 delay=80f load=100f

* N1 = not (IN or (WAIT and OUT)), pull-down starved for the closing delay
* WAIT only keeps a closed switch closed, so a switch that is open when WAIT rises
* stays open. The hold path goes straight to VSS and the WAIT pull-up is long and
* narrow, so a slowly falling WAIT releases N1 only once its NMOS is near threshold,
* well after the switch that WAIT follows has turned off.
XPI NP IN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPW N1 WAIT NP VDD sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPF N1 OUT NP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNI N1 IN NC VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XND NC NB VSS VSS sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNW N1 WAIT NW VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNF NW OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCD N1 VSS cap_cmim w={sqrt(delay/1.5e-3)} l={sqrt(delay/1.5e-3)}

* Schmitt trigger on the slow delay ramp
XSP1 PS N1 VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP2 S N1 PS VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP3 PS S VSS VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSN1 S N1 NS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSN2 NS N1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSN3 NS S VDD VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* inverters
XPB SB S VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
XNB SB S VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XPC OUTB S VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
XNC OUTB S VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u

* output, fall starved by the NB mirror
XPO OUT SB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNO OUT SB SO VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNS SO NB VSS VSS sg13_lv_nmos w={2u*fall} l=2u as={0.68u*fall*1u} ad={0.68u*fall*1u} ps={4u*fall+0.68u} pd={4u*fall+0.68u}
XCO OUT VSS cap_cmim w={sqrt(load/1.5e-3)} l={sqrt(load/1.5e-3)}
.ends driver
