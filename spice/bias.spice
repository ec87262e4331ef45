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

* Start-up kick
* With the loop off, the two long devices pull S low and Mstart pulls PB down
* until XMks, half a PB unit, outruns them at 20 to 40% of the final current.
* XMks sees PB itself, so the kick lets go without waiting for NB, which lags
* PB while the current is small. Mstart is a PMOS from PB, so once S is high
* its gate sits above its source by most of Vsg and it carries no current. The
* lv NMOS used here before, with its gate a few mV above VSS, leaked about 7 nA
* from PB at ff and 110 C and raised the bias current by 0.7%.
XMks S PB VDD VDD sg13_lv_pmos w=1.25u l=2.5u as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMkw1 S EN KW VSS sg13_lv_nmos w=0.15u l=80u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMkw2 KW EN VSS VSS sg13_lv_nmos w=0.15u l=80u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMkoff S EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMstart VSS S PB VDD sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Hold-on comparator
* A quarter-scale copy of the 8x side, with a resistor 4.19 times the loop's,
* sinks more than XMcopy, a quarter of a PB unit, until the loop reaches about
* 94.5% of its final current, at every corner. Below that TRACK falls and the
* difference flows in XMtd. Above it XMcopy wins and TRACK sits 0.1 to 0.2 V
* below VDD. So the start-up itself charges the 30 pF on PB to within a few
* percent, and the loop closes only the rest on its own current. Mismatch moves
* the threshold by about 1.2% (sigma), and the gap leaves more than 4 sigma.
XMcopy TRACK PB VDD VDD sg13_lv_pmos w=5u l=20u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMrcas TRACK VCB RQ VSS sg13_lv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMra RQ NG RT VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMrb RQ NG RT VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRt1 RT RT1 VSS rppd w=1u l=66u
XRt2 RT1 RT2 VSS rppd w=1u l=66u
XRt3 RT2 RT3 VSS rppd w=1u l=66u
XRt4 RT3 RT4 VSS rppd w=1u l=66u
XRt5 RT4 RT5 VSS rppd w=1u l=66u
XRt6 RT5 RT6 VSS rppd w=1u l=66u
XRt7 RT6 RT7 VSS rppd w=1u l=66u
XRt8 RT7 RT8 VSS rppd w=1u l=66u
XRt9 RT8 RT9 VSS rppd w=1u l=66u
XRt10 RT9 RT10 VSS rppd w=1u l=66u
XRt11 RT10 RT11 VSS rppd w=1u l=66u
XRt12 RT11 RT12 VSS rppd w=1u l=66u
XRt13 RT12 RT13 VSS rppd w=1u l=66u
XRt14 RT13 RT14 VSS rppd w=1u l=66u
XRt15 RT14 RT15 VSS rppd w=1u l=66u
XRt16 RT15 VSS VSS rppd w=1u l=66u

* Hold-on drive
* The difference is mirrored 4x into DRIVE and 10x again onto PB, so the pull
* on PB falls in proportion as the loop nears the threshold and stops there
* without overshoot. XMdsink takes the subthreshold current of XMtm while TRACK
* is high, 6 nA at ff and 110 C, and holds DRIVE within 20 mV of VSS. XMdd and
* XMdrive are thick-oxide, which keeps the leakage from PB near 20 pA there.
XMtd TRACK TRACK VDD VDD sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtm DRIVE TRACK VDD VDD sg13_lv_pmos w=1.2u l=10u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdd DRIVE DRIVE VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdrive PB DRIVE VSS VSS sg13_hv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMdsink DRIVE NB VSS VSS sg13_lv_nmos w=0.3u l=30u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdoff DRIVE ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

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
* 0.644 mV. It also narrows PB's noise, which moves every unit at once.
XCpb1 PB VDD cap_cmim w=100u l=100u
XCpb2 PB VDD cap_cmim w=100u l=100u

* Wire estimates
CwPB PB VSS 20f
CwNG NG VSS 10f
CwNB NB VSS 20f
CwPC PC VSS 10f
CwCB VCB VSS 5f
CwS S VSS 5f
CwTR TRACK VSS 5f
CwDR DRIVE VSS 5f

.ends bias
