* PTAT beta-multiplier bias with start-up and enable

.subckt bias VDD VSS EN PB NB

* enable inverter
XMenp ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMenn ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PMOS mirror, units equal to the mirror units fed from PB
XMp1 NG PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMp2 PB PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* weak-inversion NMOS pair, 1:8
XMn1 NG NG VSS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMn2a PB NG RS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMn2b PB NG RS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMn2c PB NG RS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMn2d PB NG RS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMn2e PB NG RS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMn2f PB NG RS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMn2g PB NG RS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMn2h PB NG RS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PTAT resistor
XRa RS R1 VSS rppd w=1u l=73u
XRb R1 R2 VSS rppd w=1u l=73u
XRc R2 R3 VSS rppd w=1u l=73u
XRd R3 VSS VSS rppd w=1u l=73u

* NB output leg
XMp3 NB PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMn3 NB NB VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* start-up
XMpu1 PU ENB VDD VDD sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpu2 S ENB PU VDD sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMsense S NB VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMstart PB S VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsoff S ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* shutdown
XMoffp PB EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoffg NG ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffb NB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire estimates
CwPB PB VSS 20f
CwNG NG VSS 10f
CwNB NB VSS 20f

.ends bias
