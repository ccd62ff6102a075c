* ota1: the first integrator's OTA of tetdrift. Folded cascode, fully differential, sg13_lv.
* Ports: VDD VSS; INP INN (pMOS pair gates, common mode VCMI = 0.2 V); OUTP OUTN, with
*   OUTP - OUTN = +A (INP - INN); CMC, the common-mode control input (gates of the nMOS folding
*   sinks), driven by cmfb1; IB, drain and gate of the internal pMOS bias diode (source at VDD),
*   the bias cell sinks 10 uA from it at tt, 27 C; VBCM, an output: CMC's nominal level, the gate
*   of a diode-connected replica of a sink carrying a scaled copy of the sink current.
* Currents at tt (IB = 10 uA): tail 50, loads 2 x 14.4, boosters 2 x 2.5, replica 9.9, VPC
*   branch 5, IB diode 10; about 107 uA in all (budget 150). They follow IB (0.65x to 2.4x over
*   corners): devices are sized in gm/Id, not in absolute current, and keep their headroom
*   over that range.
* Speed: the pair's gm (0.37 mS at tt) against about 5 pF of effective load in the phase-2
*   network puts the loop crossing near 9 MHz with about 60 degrees of margin; a wider pair
*   (440u/2.5u) crossed at 30 MHz, onto the folding-node and booster poles, and rang.
* 1/f noise (review R11; 1 Hz-1 kHz, 125 C, input-referred): pair 2.8 uV, nMOS sinks 2.2 uV,
*   pMOS loads 1.4 uV. Areas per device: pair 220u x 5u = 1,100 um2, sinks 120u x 7.5u = 900 um2,
*   loads 130u x 10u = 1,300 um2. Fingers 10 um wide or less. The single-device check of the kit's
*   flicker constant at these sizes and currents is benches/flicker.sp; at tt, 125 C it gave
*   (per device, input-referred): pair 2.37 uV, sink 2.39 uV (over its 2.2 uV: its gm is 1.4x
*   the pair's), load 1.14 uV (signoff sim flicker --corner tt --at temp=125).
* Matched halves are separate instances (no m on a matched pair), so each draws its own mismatch.
.subckt ota1 VDD VSS INP INN OUTP OUTN CMC IB VBCM
* --- bias diode and current sources (all pMOS sources share gate IB) ---
* IB diode: 90u/10u at 10 uA, density 0.11 uA/um at L = 10 um, the same as the loads, so the
* loads mirror it exactly; moderate inversion, Vsg about 0.5 V at tt.
XMB IB IB VDD VDD sg13_lv_pmos w=90u l=10u ng=9 m=1
* Tail: 50 uA at tt. L = 5 um (a 10 um tail would take 4,500 um2); its current need not be exact,
* the VBCM replica copies it with the same L. Vsd about 0.35 V at 1.08 V, above its Vdsat.
XMT TAIL IB VDD VDD sg13_lv_pmos w=220u l=5u ng=22 m=1
* --- input pair: 25 uA each at tt, W/L = 44, near weak inversion (gm/Id about 15); 1,100 um2
* each for 1/f and offset (sigma Vth 2.2 mV um / sqrt(1100 um2) = 0.07 mV). The INP device feeds
* the OUTN side.
XM1 FN INP TAIL VDD sg13_lv_pmos w=220u l=5u ng=22 m=1
XM2 FP INN TAIL VDD sg13_lv_pmos w=220u l=5u ng=22 m=1
* --- nMOS folding sinks, gates on CMC: 25 + 14.4 uA each at tt. 900 um2 each for 1/f; W/L = 16
* keeps them in moderate inversion (Vdsat about 0.12 V); Vds about 0.27 V, set by the boosters.
XM3 FN CMC VSS VSS sg13_lv_nmos w=120u l=7.5u ng=12 m=1
XM4 FP CMC VSS VSS sg13_lv_nmos w=120u l=7.5u ng=12 m=1
* --- nMOS cascodes, regulated: the kit's sg13_lv nMOS has an intrinsic gain of only 20-45 at
* Vds = 0.2-0.3 V even at L = 5-10 um, which held the plain folded cascode to about 61 dB at tt.
* Each cascode gate is driven by a one-transistor booster (MA, sensing its folding node) loaded by
* a 2.5 uA pMOS source, which multiplies the cascode's output resistance by about 30 and sets the
* folding node at the booster's Vgs (about 0.28 V at tt), tracking the sinks' threshold.
* Cascodes: 14.4 uA, 40u/2u, weak inversion.
XM5 OUTN GCN FN VSS sg13_lv_nmos w=40u l=2u ng=4 m=1
XM6 OUTP GCP FP VSS sg13_lv_nmos w=40u l=2u ng=4 m=1
* Boosters: 5u/5u nMOS at 2.5 uA (Vgs about 0.28 V, small gate on the folding node), pMOS
* sources 22.5u/10u from IB.
XMA1 GCN FN VSS VSS sg13_lv_nmos w=5u l=5u ng=1 m=1
XMA2 GCP FP VSS VSS sg13_lv_nmos w=5u l=5u ng=1 m=1
XMA3 GCN IB VDD VDD sg13_lv_pmos w=22.5u l=10u ng=3 m=1
XMA4 GCP IB VDD VDD sg13_lv_pmos w=22.5u l=10u ng=3 m=1
* --- pMOS cascodes: 14.4 uA, L = 1 um, weak inversion.
XM7 OUTN VPC DLN VDD sg13_lv_pmos w=40u l=1u ng=4 m=1
XM8 OUTP VPC DLP VDD sg13_lv_pmos w=40u l=1u ng=4 m=1
* --- pMOS loads: 14.4 uA each (130/90 of IB), 1,300 um2 each for 1/f; low gm/Id for low noise.
XM9 DLN IB VDD VDD sg13_lv_pmos w=130u l=10u ng=13 m=1
XM10 DLP IB VDD VDD sg13_lv_pmos w=130u l=10u ng=13 m=1
* --- VBCM replica, one quarter of a half circuit: a quarter of the tail's half (27.5u/5u) and a
* quarter load (32.5u/10u), each under a pMOS cascode at VPC so their Vsd is that of the loads,
* feed a diode-connected quarter sink (30u/7.5u). Its gate is VBCM: CMC = VBCM makes each sink
* carry half the tail plus a load current, the balance point of the output common mode. The
* diode's Vds (its Vgs, about 0.28 V) is close to the sinks' Vds set by the boosters.
XMR1 RT IB VDD VDD sg13_lv_pmos w=27.5u l=5u ng=3 m=1
XMR2 RL IB VDD VDD sg13_lv_pmos w=32.5u l=10u ng=4 m=1
XMR3 VBCM VPC RT VDD sg13_lv_pmos w=10u l=1u ng=1 m=1
XMR4 VBCM VPC RL VDD sg13_lv_pmos w=10u l=1u ng=1 m=1
XMR6 VBCM VBCM VSS VSS sg13_lv_nmos w=30u l=7.5u ng=3 m=1
* --- VPC: a long pMOS diode (strong inversion) at 5 uA, Vsg = Vsg(cascode) + about 0.2 V, so the
* loads keep about 0.2-0.35 V over corners; its current is a copy of the replica sink (15u/7.5u
* from VBCM).
XMP1 VPC VPC VDD VDD sg13_lv_pmos w=10u l=10u ng=1 m=1
XMN1 VPC VBCM VSS VSS sg13_lv_nmos w=15u l=7.5u ng=2 m=1
.ends ota1
