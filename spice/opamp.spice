* Two-stage Miller op-amp with a PMOS input pair and a reset Miller capacitor
.subckt opamp VDD VSS PB INP INN OUT RSTC

* Tail, 21 PB units (21 uA at 30 C)
* The pair's gm sets how fast X returns to VCM after the diode steps. With the
* smaller pair below it takes three more units than before to settle at slow and
* -20 C within the same time.
XMt1 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt2 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt3 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt4 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt5 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt6 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt7 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt8 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt9 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt10 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt11 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt12 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt13 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt14 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt15 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt16 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt17 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt18 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt19 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt20 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMt21 TAIL PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Input pair, six 10 um fingers a side, 0.4 um long, wells on TAIL
* INN is node X, which floats through amplify and hold. The lv oxide tunnels from
* each finger's source overlap into its gate, about 9 pA at ff, and every pA on X
* moves the held output by 1.8 uV/us. The finger count is the balance between that
* drift and the sampled noise, which rises as the pair shrinks. The wells sit on
* TAIL, which takes the body effect off the threshold and lowers Vsg, and with it
* the tunnelling by about a quarter.
XM1a N1 INN TAIL TAIL sg13_lv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1b N1 INN TAIL TAIL sg13_lv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1c N1 INN TAIL TAIL sg13_lv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1d N1 INN TAIL TAIL sg13_lv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1e N1 INN TAIL TAIL sg13_lv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1f N1 INN TAIL TAIL sg13_lv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2a O1 INP TAIL TAIL sg13_lv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2b O1 INP TAIL TAIL sg13_lv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2c O1 INP TAIL TAIL sg13_lv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2d O1 INP TAIL TAIL sg13_lv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2e O1 INP TAIL TAIL sg13_lv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2f O1 INP TAIL TAIL sg13_lv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* NMOS mirror loads
* Wide, so N1 stays low. The full tail current then leaves M1 saturated with INN
* at 0 V (longer loads let the loop latch with OUT at VSS), and at fast the mirror
* output stays saturated with O1 at the second stage's Vgs, which keeps A0 above
* 74 dB. Their width follows the tail current. Their length keeps their noise
* below the pair's.
XM3 N1 N1 VSS VSS sg13_lv_nmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM4 O1 N1 VSS VSS sg13_lv_nmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Second stage
XM6a OC O1 VSS VSS sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM6b OC O1 VSS VSS sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM6c OC O1 VSS VSS sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM6d OC O1 VSS VSS sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Output cascode
* The lv NMOS reaches a gm/gds of about 40, so without it the gain stays near 60 dB.
XMc OUT VC OC VSS sg13_lv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Cascode bias, one PB unit into a stacked replica
* XMbb runs in triode and puts OC near 0.13 V, so OUT can still reach 0.28 V.
XMbp VC PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbc VC VC S1 VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb S1 VC VSS VSS sg13_lv_nmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCvc VC VSS cap_cmim w=20u l=20u

* Local gate for the second-stage source, a replica of the cascode bias into a PMOS unit
* OUT swings 0.36 V at every amplify edge. On PB, the second-stage units' gate-drain
* overlap moved the shared bias by about 2 mV and the diode's current with it, and
* the held output drifted by 0.8 mV while the bias recovered. The 9.4 pF cap keeps
* this node's own noise out of the reset sample. XMbb2 is longer than XMbb because
* the replica's drain sits higher, and it holds the second stage near 14 uA at tt.
XMbc2 PBS VC S2 VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb2 S2 VC VSS VSS sg13_lv_nmos w=1u l=6.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd PBS PBS VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* One MIM device may cover at most 5625 um2, so each large capacitor is drawn as
* equal parallel parts of the same total area.
XCpbs1 PBS VDD cap_cmim w=55.86u l=55.86u
XCpbs2 PBS VDD cap_cmim w=55.86u l=55.86u

* Second-stage source, 14 units on the local gate
XMs1 OUT PBS VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMs2 OUT PBS VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMs3 OUT PBS VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMs4 OUT PBS VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMs5 OUT PBS VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMs6 OUT PBS VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMs7 OUT PBS VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMs8 OUT PBS VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMs9 OUT PBS VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMs10 OUT PBS VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMs11 OUT PBS VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMs12 OUT PBS VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMs13 OUT PBS VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMs14 OUT PBS VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Miller compensation, 1.27 pF and about 5.8 kOhm
* Cc is as small as the noise held in amplify allows. Rz also sets the zero of the
* reset loop with Cx, and a shorter one raises the sampled reset noise.
XRz O1 M VSS rppd w=1u l=22u
XCc M OUT cap_cmim w=29u l=29u

* Reset Miller capacitor, 38.4 pF while RSTC is high
* About 30 times Cc rather than 10, because the sampled reset noise still falls
* with it. The park device gives MX a DC path when RSTC is low, since the off
* switch alone leaves it floating and the operating point fails at -20 C.
XMr M RSTC MX VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCx1 MX OUT cap_cmim w=71.55u l=71.55u
XCx2 MX OUT cap_cmim w=71.55u l=71.55u
XCx3 MX OUT cap_cmim w=71.55u l=71.55u
XCx4 MX OUT cap_cmim w=71.55u l=71.55u
XCx5 MX OUT cap_cmim w=71.55u l=71.55u
XMpk MX RSTC OUT VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* This cell carries no wire estimates because LVS refuses ideal elements. The
* extracted layout brings the real wiring.
.ends opamp
