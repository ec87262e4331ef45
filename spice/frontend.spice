* Switched 1x/8x PTAT current into an npn13G2 diode

.subckt frontend VDD VSS PB HI D

* Make-before-break steering
* Cross-coupled NOR gates give active-low gates that are both low for a few ns
* at every change of HI, so S7 always has a path and the steered units never
* drop out of saturation. The 2 um lengths stretch that overlap to about 4 ns.
XMip HIB HI VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMin HIB HI VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

XMgd1 GDX HI VDD VDD sg13_lv_pmos w=1.2u l=2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgd2 GD GR GDX VDD sg13_lv_pmos w=1.2u l=2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgd3 GD HI VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgd4 GD GR VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

XMgr1 GRX HIB VDD VDD sg13_lv_pmos w=1.2u l=2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgr2 GR GD GRX VDD sg13_lv_pmos w=1.2u l=2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgr3 GR HIB VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgr4 GR GD VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Always-on unit
* Every unit is the 5u/5u PB unit (25 um2, about 1% ratio sigma). At 1 uA it sits
* in moderate inversion with a PSP Vdsat of 0.14 to 0.22 V, and the diode leaves
* it about 0.3 V at slow and -20 C.
XMu0 D PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Steered units, drains joined on S7
XMu1 S7 PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMu2 S7 PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMu3 S7 PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMu4 S7 PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMu5 S7 PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMu6 S7 PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMu7 S7 PB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Steering switches
* 4u/0.13u drops about 12 mV at 7 uA, which is all the headroom they take.
XMsd D GD S7 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsr R GR S7 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Replica keep-alive
* The replica would sit at zero current while HI is high, and the HBT model's
* self-heating node stalls the transient there, so it always gets about 0.4 uA.
XMkeep R PB VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Diode and replica
XQd D D VSS VSS npn13G2
XQr R R VSS VSS npn13G2

* Wire estimates
CwS7 S7 VSS 10f
CwD D VSS 20f
CwR R VSS 20f

.ends frontend
