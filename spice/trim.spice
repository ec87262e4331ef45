* Six-bit signed capacitive trim, coupled to X through a bridge capacitor
.subckt trim VDD VSS VCM Y X STEP STEPB TRST T5 T4 T3 T2 T1 T0

* Bridge to X
* Every plate that steps falls from Y to VSS at the amplify edge and pulls T down by
* k Cu VCM / C_T, and the loop lifts VOUT by Cb/Cf' times that. C_T is all of T's
* capacitance (63 Cu, Cb and wiring, about 380 fF) and Cf' is 0.535 pF, so Cb of 55 fF
* gives 0.4 mV a unit. The step is a ratio of cmim capacitors except for the wiring on T.
* The code is offset binary inside: bits 0 to 4 step when set and the sign group when
* clear, so code 0 steps 32 units, which Cfix has been made smaller for.
XCb X T cap_cmim w=6.0u l=6.0u

* T reset to VCM with S_rst's gate
* T sits up to 0.25 V below VCM in hold (code +31), where one device leaked enough at fast
* and 110 C to add 0.1 mV of hold drift. Three in series add a quarter of that.
XSt1 T TRST TA VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSt2 TA TRST TB VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSt3 TB TRST VCM VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Plates that step rest on Y through reset, so their charge comes from the op-amp while
* S_fb is closed and Y holds exactly VCM when S_rst releases T. Nothing is drawn from the
* VCM pin at the amplify edge, and unused plates stay at VSS.

* Bit 0, 1 unit
XC0_1 T B0 cap_cmim w=1.77u l=1.77u
* select = bit and not STEP
XP0a S0B STEPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP0b S0B T0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0a S0B STEPB N0 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN0b N0 T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP0i S0 S0B VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0i S0 S0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bottom plate to Y or VSS
XH0 B0 S0 Y VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL0 B0 S0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Bit 1, 2 units
XC1_1 T B1 cap_cmim w=1.77u l=1.77u
XC1_2 T B1 cap_cmim w=1.77u l=1.77u
* select = bit and not STEP
XP1a S1B STEPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP1b S1B T1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1a S1B STEPB N1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN1b N1 T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP1i S1 S1B VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1i S1 S1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bottom plate to Y or VSS
XH1 B1 S1 Y VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL1 B1 S1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Bit 2, 4 units
XC2_1 T B2 cap_cmim w=1.77u l=1.77u
XC2_2 T B2 cap_cmim w=1.77u l=1.77u
XC2_3 T B2 cap_cmim w=1.77u l=1.77u
XC2_4 T B2 cap_cmim w=1.77u l=1.77u
* select = bit and not STEP
XP2a S2B STEPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2b S2B T2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2a S2B STEPB N2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN2b N2 T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2i S2 S2B VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2i S2 S2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bottom plate to Y or VSS
XH2 B2 S2 Y VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL2 B2 S2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Bit 3, 8 units
XC3_1 T B3 cap_cmim w=1.77u l=1.77u
XC3_2 T B3 cap_cmim w=1.77u l=1.77u
XC3_3 T B3 cap_cmim w=1.77u l=1.77u
XC3_4 T B3 cap_cmim w=1.77u l=1.77u
XC3_5 T B3 cap_cmim w=1.77u l=1.77u
XC3_6 T B3 cap_cmim w=1.77u l=1.77u
XC3_7 T B3 cap_cmim w=1.77u l=1.77u
XC3_8 T B3 cap_cmim w=1.77u l=1.77u
* select = bit and not STEP
XP3a S3B STEPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP3b S3B T3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN3a S3B STEPB N3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN3b N3 T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP3i S3 S3B VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN3i S3 S3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bottom plate to Y or VSS
XH3 B3 S3 Y VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL3 B3 S3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Bit 4, 16 units
XC4_1 T B4 cap_cmim w=1.77u l=1.77u
XC4_2 T B4 cap_cmim w=1.77u l=1.77u
XC4_3 T B4 cap_cmim w=1.77u l=1.77u
XC4_4 T B4 cap_cmim w=1.77u l=1.77u
XC4_5 T B4 cap_cmim w=1.77u l=1.77u
XC4_6 T B4 cap_cmim w=1.77u l=1.77u
XC4_7 T B4 cap_cmim w=1.77u l=1.77u
XC4_8 T B4 cap_cmim w=1.77u l=1.77u
XC4_9 T B4 cap_cmim w=1.77u l=1.77u
XC4_10 T B4 cap_cmim w=1.77u l=1.77u
XC4_11 T B4 cap_cmim w=1.77u l=1.77u
XC4_12 T B4 cap_cmim w=1.77u l=1.77u
XC4_13 T B4 cap_cmim w=1.77u l=1.77u
XC4_14 T B4 cap_cmim w=1.77u l=1.77u
XC4_15 T B4 cap_cmim w=1.77u l=1.77u
XC4_16 T B4 cap_cmim w=1.77u l=1.77u
* select = bit and not STEP
XP4a S4B STEPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP4b S4B T4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN4a S4B STEPB N4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN4b N4 T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP4i S4 S4B VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN4i S4 S4B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bottom plate to Y or VSS
XH4 B4 S4 Y VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL4 B4 S4B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Bit 5, 32 units
XC5_1 T B5 cap_cmim w=1.77u l=1.77u
XC5_2 T B5 cap_cmim w=1.77u l=1.77u
XC5_3 T B5 cap_cmim w=1.77u l=1.77u
XC5_4 T B5 cap_cmim w=1.77u l=1.77u
XC5_5 T B5 cap_cmim w=1.77u l=1.77u
XC5_6 T B5 cap_cmim w=1.77u l=1.77u
XC5_7 T B5 cap_cmim w=1.77u l=1.77u
XC5_8 T B5 cap_cmim w=1.77u l=1.77u
XC5_9 T B5 cap_cmim w=1.77u l=1.77u
XC5_10 T B5 cap_cmim w=1.77u l=1.77u
XC5_11 T B5 cap_cmim w=1.77u l=1.77u
XC5_12 T B5 cap_cmim w=1.77u l=1.77u
XC5_13 T B5 cap_cmim w=1.77u l=1.77u
XC5_14 T B5 cap_cmim w=1.77u l=1.77u
XC5_15 T B5 cap_cmim w=1.77u l=1.77u
XC5_16 T B5 cap_cmim w=1.77u l=1.77u
XC5_17 T B5 cap_cmim w=1.77u l=1.77u
XC5_18 T B5 cap_cmim w=1.77u l=1.77u
XC5_19 T B5 cap_cmim w=1.77u l=1.77u
XC5_20 T B5 cap_cmim w=1.77u l=1.77u
XC5_21 T B5 cap_cmim w=1.77u l=1.77u
XC5_22 T B5 cap_cmim w=1.77u l=1.77u
XC5_23 T B5 cap_cmim w=1.77u l=1.77u
XC5_24 T B5 cap_cmim w=1.77u l=1.77u
XC5_25 T B5 cap_cmim w=1.77u l=1.77u
XC5_26 T B5 cap_cmim w=1.77u l=1.77u
XC5_27 T B5 cap_cmim w=1.77u l=1.77u
XC5_28 T B5 cap_cmim w=1.77u l=1.77u
XC5_29 T B5 cap_cmim w=1.77u l=1.77u
XC5_30 T B5 cap_cmim w=1.77u l=1.77u
XC5_31 T B5 cap_cmim w=1.77u l=1.77u
XC5_32 T B5 cap_cmim w=1.77u l=1.77u
* select = neither STEP nor bit
XP5a N5 STEP VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP5b S5 T5 N5 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN5a S5 STEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN5b S5 T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP5i S5B S5 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN5i S5B S5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bottom plate to Y or VSS
XH5 B5 S5 Y VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL5 B5 S5B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends trim
