* ota2: the second integrator's OTA of tetdrift. The topology of ota1 (folded cascode, pMOS pair,
* regulated nMOS cascodes, pMOS cascode loads, VBCM replica), scaled to about 46 uA (budget 50).
* Ports: VDD VSS; INP INN (pMOS pair gates, common mode VCMI = 0.2 V); OUTP OUTN, with
*   OUTP - OUTN = +A (INP - INN); CMC, the common-mode control input (the nMOS sinks' gates),
*   driven by cmfb2; IB, drain and gate of the internal pMOS bias diode (source at VDD), the bias
*   cell sinks 5 uA from it at tt, 27 C; VBCM, an output: CMC's nominal level from a replica.
* Currents at tt (IB = 5 uA): tail 15, loads 2 x 7.2, boosters 2 x 1.1, replica 7.3, VPC branch
*   2.4, IB diode 5; about 46 uA. Current densities and lengths are ota1's, widths scaled, so the
*   operating voltages (folding nodes, VBCM, VPC) and their tracking over corners are ota1's.
* Load: Ci2 = 2 pF feedback, Cs2 + Cr2 = 1 pF at the input, about 50 fF of comparator and the
*   cmfb2 caps: gm 0.1 mS gives a loop crossing of a few MHz, ample for 1e-3 in 400 ns.
* Swing about +-0.3 V per side: the gain falls near 0.25 V and 0.85 V at 1.08 V, where the
*   folding-node and load headroom ends; the loop shapes that error. No 1/f area (the second
*   integrator's noise is shaped).
.subckt ota2 VDD VSS INP INN OUTP OUTN CMC IB VBCM
* IB diode: 45u/10u at 5 uA (ota1's density).
XMB IB IB VDD VDD sg13_lv_pmos w=45u l=10u ng=5 m=1
* Tail: 15 uA, 66u/5u.
XMT TAIL IB VDD VDD sg13_lv_pmos w=66u l=5u ng=7 m=1
* Input pair: 7.5 uA each, W/L = 20, moderate-to-weak inversion; L = 2 um keeps the folding
* node's capacitance small. The INP device feeds the OUTN side.
XM1 FN INP TAIL VDD sg13_lv_pmos w=40u l=2u ng=4 m=1
XM2 FP INN TAIL VDD sg13_lv_pmos w=40u l=2u ng=4 m=1
* nMOS folding sinks on CMC: 7.5 + 7.2 uA, 45u/7.5u (ota1's density), 6 fingers of 7.5 um, the
* VBCM replica XMR6's finger: the kit's width dependence sets CMC by the finger, and 5 fingers of
* 9 um put CMC 4 mV below VBCM and OTA2's output CM 22.6 mV off VOCM at release
* (docs/notes/ota2-sink-fingers.md).
XM3 FN CMC VSS VSS sg13_lv_nmos w=45u l=7.5u ng=6 m=1
XM4 FP CMC VSS VSS sg13_lv_nmos w=45u l=7.5u ng=6 m=1
* Regulated nMOS cascodes (see ota1): 7.2 uA, 20u/2u; boosters 2.5u/5u at 1.1 uA from 10u/10u.
XM5 OUTN GCN FN VSS sg13_lv_nmos w=20u l=2u ng=2 m=1
XM6 OUTP GCP FP VSS sg13_lv_nmos w=20u l=2u ng=2 m=1
XMA1 GCN FN VSS VSS sg13_lv_nmos w=2.5u l=5u ng=1 m=1
XMA2 GCP FP VSS VSS sg13_lv_nmos w=2.5u l=5u ng=1 m=1
XMA3 GCN IB VDD VDD sg13_lv_pmos w=10u l=10u ng=1 m=1
XMA4 GCP IB VDD VDD sg13_lv_pmos w=10u l=10u ng=1 m=1
* pMOS cascodes 20u/1u and loads 65u/10u, 7.2 uA.
XM7 OUTN VPC DLN VDD sg13_lv_pmos w=20u l=1u ng=2 m=1
XM8 OUTP VPC DLP VDD sg13_lv_pmos w=20u l=1u ng=2 m=1
XM9 DLN IB VDD VDD sg13_lv_pmos w=65u l=10u ng=7 m=1
XM10 DLP IB VDD VDD sg13_lv_pmos w=65u l=10u ng=7 m=1
* VBCM replica, one half of a half circuit: half the tail's half (16.5u/5u) and half a load
* (32.5u/10u) under pMOS cascodes at VPC, into a diode-connected half sink (22.5u/7.5u).
XMR1 RT IB VDD VDD sg13_lv_pmos w=16.5u l=5u ng=2 m=1
XMR2 RL IB VDD VDD sg13_lv_pmos w=32.5u l=10u ng=4 m=1
XMR3 VBCM VPC RT VDD sg13_lv_pmos w=5u l=1u ng=1 m=1
XMR4 VBCM VPC RL VDD sg13_lv_pmos w=5u l=1u ng=1 m=1
XMR6 VBCM VBCM VSS VSS sg13_lv_nmos w=22.5u l=7.5u ng=3 m=1
* VPC: pMOS diode 5u/10u at 2.4 uA (ota1's density), fed by 7.5u/7.5u from VBCM.
XMP1 VPC VPC VDD VDD sg13_lv_pmos w=5u l=10u ng=1 m=1
XMN1 VPC VBCM VSS VSS sg13_lv_nmos w=7.5u l=7.5u ng=1 m=1
.ends ota2
