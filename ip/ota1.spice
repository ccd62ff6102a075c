* ota1: the first integrator's OTA of tetdrift. Folded cascode, fully differential, sg13_lv.
* Ports: VDD VSS; INP INN (pMOS pair gates, common mode VCMI = 0.2 V); OUTP OUTN, with
*   OUTP - OUTN = +A (INP - INN); CMC, the common-mode control input (gates of the nMOS folding
*   sinks), driven by cmfb1; IB, drain and gate of the internal pMOS bias diode (source at VDD),
*   the bias cell sinks 10 uA from it at tt, 27 C; VBCM, an output: CMC's nominal level, the gate
*   of a replica sink carrying a scaled copy of the sink current.
* Currents at tt, 27 C (IB = 10 uA; scratch .op of the extracted cell in the ota1_dc loop): tail
*   43.5, loads 2 x 33.2, sinks 2 x 55.0, boosters 2 x 2.7, replica 6.9 + its booster 2.7, VPC
*   branch 5.7 + its feed 2.7, IB diode 10; 143 uA in all (budget 150; 136 before the IB diode
*   went from 90u to 84.87u, issue 13: see Speed). They follow IB (0.65x to 2.4x over corners):
*   ratios, not absolute currents, are sized.
* Review C4: each sink carries the pair's half plus a load, so sink/tail = 0.5 + load/tail.
*   Loads at 0.76 of the tail (the tail is 184u/5u and the loads 283u/10u against the IB diode's
*   84.87u/10u) put each sink at 1.26 tail at every corner (1.260-1.268, benches/ota1_dc.sp), so a
*   fully steered pair (all the tail in one side) leaves that side's cascode 0.26 tail and never
*   cuts it off.
* 1/f noise (review R11; 1 Hz-1 kHz, 125 C, input-referred, benches/flicker.sp on this cell):
*   at L = 10 um a strong-inversion device's input-referred 1/f goes as sqrt(I)/L whatever its
*   width, so the higher sink and load currents of C4 are paid for by the pair's gm: a wide, short
*   pair (470u/2.35u, 1,100 um2 as before) runs near weak inversion, gm/Id about 16 at 125 C
*   against 11 for the first cut's 220u/5u. Pair 2.12-2.25 uV (budget 2.8), sink 1.45-1.63 (2.2),
*   load 1.05-1.13 (1.4) over tt, ss_cold and ff_hot at 125 C. Sinks 150u/10u = 1,500 um2 and
*   loads 283u/10u = 2,830 um2, both in strong inversion: their low gm/Id also keeps the white
*   noise that sampling folds into the band (noise bench, vn_fold) at its first-cut level.
* Noise budget (benches/noise.sp, 1 Hz-1 kHz, 125 C, input-referred, extracted cells, scratch
*   signoff sim of issue 13 at ss_cold / tt / ff_hot): kT/C of the 2 pF Cs and Cr 4.41 / 4.62 /
*   4.87 uV (fixed by the specification's capacitors); OTA1 in band 4.57 / 4.51 / 4.61 (mostly
*   the 1/f above); OTA1's white noise folded by sampling 5.56 / 5.78 / 5.96 (noise bandwidth
*   14.6-18.9 MHz: kT over the output's effective load times the noise factor of pair, sinks and
*   loads); in all 8.44 / 8.67 / 8.97 against the locked 12 (stretch 8, not met: a load between
*   the outputs that would bring the fold down costs settling at ss_cold that 150 uA cannot buy
*   back, docs/notes/ota1-noise-stretch.md).
* Speed (benches/ota1_settle.sp, full-scale step with the DAC's charge adding): the step slews
*   for about 150 ns on half the tail (the input's and the DAC's 2.2 pC a side steer the pair
*   fully), then settles with one pole of about 30 ns at ss_cold (docs/notes/ota1-settling-slew.md).
*   With the IB diode at 90u the drawn cell read 9.2e-5 at 400 ns at ss_cold (architecture 1e-4);
*   at 84.87u (every current 1.06 times, 143 uA at tt) it reads 5.1e-5 at ss_cold, 4e-7 at tt and
*   7.6e-6 at ff_hot on the drawn cell (signoff sim of ota1_settle, extracted, issue 13). The
*   price is swing: the gain at +-0.2 V per side at 1.08 V, 125 C falls from 48.7 to 46.9 dB at
*   ss_cold and from 46.6 to 45.5 dB at ff (R12, not met either way).
* Swing (review R12): at 1.08 V and 125 C, +-0.2 V per side leaves about 0.34 V for each stack
*   (sink + cascode, load + cascode), and each device's Vdsat there is 0.18-0.25 V: the gain at
*   +-0.2 V per side falls to 46.9 dB at ss_cold 125 C (55 at 0 and 27 C and at tt and ff_hot).
*   Not met yet; see docs/notes/ota1-c4-r12-swing.md.
* Matched halves are separate instances (no m on a matched pair), so each draws its own mismatch.
.subckt ota1 VDD VSS INP INN OUTP OUTN CMC IB VBCM
* --- bias diode and current sources (all pMOS sources share gate IB) ---
* IB diode: 84.87u/10u at 10 uA (0.118 uA/um at L = 10 um), nine fingers of 9.43 um, the loads'
* finger, so that they mirror it finger for finger. 84.87u rather than the first 90u: every
* mirrored current 1.06 times, the tail's slew with it (issue 13, review D8), within the 150 uA.
XMB IB IB VDD VDD sg13_lv_pmos w=84.87u l=10u ng=9 m=1
* Tail: 43.5 uA at tt, L = 5 um. Vsd 0.41-0.73 V over corners with the inputs at VCMI (>= 0.2).
XMT TAIL IB VDD VDD sg13_lv_pmos w=184u l=5u ng=19 m=1
* --- input pair: 21.7 uA each at tt, W/L = 200, near weak inversion (gm about 0.5 mS at tt); 1,100
* um2 each for 1/f and offset. Drawn as two cross-coupled units of 24 fingers, 9.8 um each
* (layout/integ1.py), so 48 fingers and 470.4 um. The INP device feeds the OUTN side.
XM1 FN INP TAIL VDD sg13_lv_pmos w=470.4u l=2.35u ng=48 m=1
XM2 FP INN TAIL VDD sg13_lv_pmos w=470.4u l=2.35u ng=48 m=1
* --- nMOS folding sinks, gates on CMC: 21.7 + 33.2 = 55 uA each at tt (1.26 tail, review C4).
* 150u/10u, 1,500 um2, strong inversion (gm/Id about 12 at tt): 1/f and folded white noise
* against the pair's gm; Vds about 0.3 V, set by the boosters. Fingers 9.38 um, the VBCM
* replica's (XMR6): drawn with 7.5 um fingers the CMC that centres the output sat 7 mV further
* from VBCM (scratch .op of the extracted cell, tt), which cm_release read as 46 mV at release
* (docs/notes/ota1-layout.md); 16 fingers, two interdigitated units of 8.
XM3 FN CMC VSS VSS sg13_lv_nmos w=150.08u l=10u ng=16 m=1
XM4 FP CMC VSS VSS sg13_lv_nmos w=150.08u l=10u ng=16 m=1
* --- nMOS cascodes, regulated: the kit's sg13_lv nMOS has an intrinsic gain of only 20-45 at
* Vds = 0.2-0.3 V (docs/notes/ota1-cascode-gain.md). Each cascode gate is driven by a
* one-transistor booster (MA, sensing its folding node) loaded by a pMOS source from IB; the
* folding node sits at the booster's Vgs (about 0.3 V), tracking the sinks' threshold.
* Cascodes: 33.2 uA, 80u/1u, moderate inversion.
XM5 OUTN GCN FN VSS sg13_lv_nmos w=80u l=1u ng=8 m=1
XM6 OUTP GCP FP VSS sg13_lv_nmos w=80u l=1u ng=8 m=1
* Boosters: 5u/5u nMOS at 2.7 uA, pMOS sources 22.5u/10u from IB.
XMA1 GCN FN VSS VSS sg13_lv_nmos w=5u l=5u ng=1 m=1
XMA2 GCP FP VSS VSS sg13_lv_nmos w=5u l=5u ng=1 m=1
XMA3 GCN IB VDD VDD sg13_lv_pmos w=22.5u l=10u ng=3 m=1
XMA4 GCP IB VDD VDD sg13_lv_pmos w=22.5u l=10u ng=3 m=1
* --- pMOS cascodes: 33.2 uA, 100u/1u, moderate inversion.
XM7 OUTN VPC DLN VDD sg13_lv_pmos w=100u l=1u ng=10 m=1
XM8 OUTP VPC DLP VDD sg13_lv_pmos w=100u l=1u ng=10 m=1
* --- pMOS loads: 33.2 uA each (282.9/84.87 of IB, 0.76 tail), 2,830 um2 each; strong inversion
* (gm/Id about 11) for 1/f and folded white noise. Drawn as two interdigitated units of 15
* fingers, 9.43 um each: 282.9 um.
XM9 DLN IB VDD VDD sg13_lv_pmos w=282.9u l=10u ng=30 m=1
XM10 DLP IB VDD VDD sg13_lv_pmos w=282.9u l=10u ng=30 m=1
* --- VBCM replica, one eighth of a half circuit: an eighth of the tail's half (11.5u/5u) and an
* eighth of a load (35.4u/10u), each under a pMOS cascode at VPC so their Vsd is the loads', feed
* an eighth of a sink (18.75u/10u, gate VBCM) under its own regulated cascode (MR7 with booster
* MR8 and source MR9, copies of MA1 and MA3), so the replica sink's drain sits at the folding
* node's voltage, not at its own gate voltage: CMC = VBCM makes each sink carry half the tail
* plus a load. (A diode-connected replica sink, the first cut's, read the sink current at
* Vds = Vgs; with the boosters holding the real sinks lower that left the output CM tens of mV
* off in scratch settling runs of the wider sinks.)
XMR1 RT IB VDD VDD sg13_lv_pmos w=11.5u l=5u ng=2 m=1
XMR2 RL IB VDD VDD sg13_lv_pmos w=35.4u l=10u ng=4 m=1
XMR3 VBCM VPC RT VDD sg13_lv_pmos w=12.5u l=1u ng=2 m=1
XMR4 VBCM VPC RL VDD sg13_lv_pmos w=12.5u l=1u ng=2 m=1
XMR6 RF VBCM VSS VSS sg13_lv_nmos w=18.75u l=10u ng=2 m=1
XMR7 VBCM GR RF VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XMR8 GR RF VSS VSS sg13_lv_nmos w=5u l=5u ng=1 m=1
XMR9 GR IB VDD VDD sg13_lv_pmos w=22.5u l=10u ng=3 m=1
* --- VPC: a long pMOS diode (strong inversion) at 5.4 uA, Vsg = Vsg(cascode) + about 0.2 V.
* Its current comes from IB through its own nMOS mirror (MQ1 into the diode MQ2, 2.5 uA, copied
* 2:1 by MN1), not from VBCM: fed from VBCM, VPC and VBCM held each other off in a zero-current
* state (VBCM low, VPC near VDD, folding nodes at VDD), which a scratch transient .op of a wider
* first cut found at ss_cold (docs/notes/ota1-vpc-startup.md).
XMP1 VPC VPC VDD VDD sg13_lv_pmos w=10u l=10u ng=1 m=1
XMN1 VPC VBN VSS VSS sg13_lv_nmos w=20u l=10u ng=2 m=1
XMQ1 VBN IB VDD VDD sg13_lv_pmos w=22.5u l=10u ng=3 m=1
XMQ2 VBN VBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
.ends ota1
