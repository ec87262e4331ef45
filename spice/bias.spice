* PTAT beta-multiplier bias with start-up and enable

.subckt bias VDD VSS EN PB NB

* Enable inverter
XMenp ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMenn ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PMOS mirror
* Both halves are copies of the 5u/5u mirror unit, so the loop current is
* exactly the current of every unit fed from PB (about 1 uA at 30 C).
XMp1 NG PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMp2 PB PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Weak-inversion NMOS pair, 1:8
* W/L = 5 at 1 uA puts the pair at gm/Id of about 26 /V at 30 C, deep enough
* in weak inversion that the resistor sees n(kT/q)ln8. The 8 side is eight
* copies of the 1 side for matching.
XMn1 NG NG VSS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMn2a PC NG RS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMn2b PC NG RS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMn2c PC NG RS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMn2d PC NG RS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMn2e PC NG RS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMn2f PC NG RS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMn2g PC NG RS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMn2h PC NG RS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Cascode on the 8 side
* Without it the pair's drains sit on PB and follow the supply, and their Early
* effect moved the loop current by about 0.5% for 20 mV on VDD. The gate sits one
* Vgs above NB, so PC stays near NB (0.15 V of Vds at fast and 110 C, 0.28 V at slow
* and -20 C).
XMcas PB VCB PC VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PTAT resistor
* Four 63-square rppd segments, about 65 kOhm, set n(kT/q)ln8 / R to 1 uA at
* 30 C. The cascode's lower drain voltage cost the pair some current, hence 63
* rather than 73 squares. rppd keeps the current within about 16% of typical
* across corners, where rhigh would move the op-amp's bandwidth too far.
XRa RS R1 VSS rppd w=1u l=63u
XRb R1 R2 VSS rppd w=1u l=63u
XRc R2 R3 VSS rppd w=1u l=63u
XRd R3 VSS VSS rppd w=1u l=63u

* NB output leg and cascode gate
* The diode is the 2u/2u sink unit, so each NB sink copies this leg's 1 uA.
* XMcb, a copy of the cascode stacked on it, gives VCB.
XMp3 VCB PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMcb VCB VCB NB VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMn3 NB NB VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Start-up
* The pull-up is two 0.15u/40u devices in series, 35 to 125 nA, so the NB sink
* copy Msense (about 1 uA) holds S within a few mV of VSS once the loop runs.
* With the loop off NB is low and S rises, and Mstart pulls PB down until NB
* comes up and cuts it off. Mstart is weak, so that PB, with its decoupling,
* stops short of its final level rather than far past it. The 1u/1u device it
* replaced drove the current to five times its final value at slow, and the
* loop then took 17 us to come back through its decoupling. Msense is a quarter
* of an NB sink (0.5u/2u, about 0.25 uA), so Mstart lets go nearer the final
* current and the loop has less of the 30 pF to charge on its own; at fast that
* took start-up from 23.9 to 18.3 us. It still sinks twice the pull-up's most.
XMpu1 PU ENB VDD VDD sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpu2 S ENB PU VDD sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMsense S NB VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMstart PB S VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsoff S ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Shutdown
XMoffp PB EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoffg NG ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffb NB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PB decoupling to VDD, 30 pF
* Every PB unit copies its Vsg, so PB must follow VDD. About 0.17 pF of
* overlap, junction and wire capacitance ties it to fixed nodes instead, and
* against the units' own gate capacitance alone that left 0.5 mV of Vsg ripple
* for 20 mV on the supply above 300 kHz, which the diode and the held output
* follow. At 0.1 MHz the loop's own bandwidth, gm over this capacitance, sets
* the ripple: 20 pF left 0.764 mV at the output with the drawn core, 30 pF
* 0.644 mV. The loop must charge it at start-up, so it is no larger than that
* needs. It also narrows PB's noise, which moves every unit at once.
XCpb1 PB VDD cap_cmim w=100u l=100u
XCpb2 PB VDD cap_cmim w=100u l=100u

* Wire estimates
CwPB PB VSS 20f
CwNG NG VSS 10f
CwNB NB VSS 20f
CwPC PC VSS 10f
CwCB VCB VSS 5f

.ends bias
