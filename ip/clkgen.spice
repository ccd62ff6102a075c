* clkgen: two-phase non-overlapping clock generator of tetdrift (cross-coupled NAND pair).
* Ports: VDD VSS CLK (master clock, phase 1 while high) and the eight phase outputs:
*   P1 P1B   phase 1 and complement (top-plate switches)
*   P1D P1DB delayed phase 1 and complement (bottom-plate switches: P1 falls first, P1D after)
*   P2 P2B P2D P2DB likewise for phase 2.
* Non-overlap: phase 1's NAND is enabled by F2, which rises only after the P2D output node has
* fallen and a slow gap chain has run (and F1 likewise for phase 2), so P1 rises only after P2D
* has fallen plus the gap, measured at the loaded output nodes themselves.
* P-to-PD advance: PD is driven from the same node as P through a slow delay chain, so PD
* starts to fall only after P is down.
* Complements: each output pair is driven from one node A: the true side through an inverter,
* the complement side through an always-on tg of matching delay, so P and PB switch on nearly
* the same edge. (Weak cross-coupled keepers between the two pre-driver nodes were taken out:
* see docs/notes/digital-keepers.md.)
* Delay elements are inverters with long channels (the reason for L > 0.13 um): L = 1.5 um in
* the P-to-PD chain (about 2.7 ns advance at tt), L = 2.5 um in the gap chain (about 6.3 ns gap at
* tt; 6.3-7.4 ns over tt, ss_cold and ff_hot in benches/clk.sp, inside the 3-20 ns window).
* Loads (review C7): P1 and P2 drive about 20 um of tg nMOS gates (integ1 and integ2 top plates,
* cmfb1 and cmfb2), P1B and P2B twice that in pMOS; P1D and P2D drive the sampling switches, 48 um
* of nMOS, P1DB and P2DB 96 um of pMOS: about 50, 100, 110 and 220 fF of gate with some wire.
* Drivers nMOS 1.5 um, pMOS 3.5 um (a quarter of the first cut's, which was sized for 0.5 pF and
* gave 0.1 ns edges: each sharp edge cost the whole-modulator transient timepoints and, with the
* first integrator's switches, stops; docs/notes/transient-cost.md). benches/clk.sp loads each
* output with its real gate load and holds the edges under 2 ns and the advance over 1 ns.
.subckt clkgen VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB

* ---- input buffer: CK (true) and CKB from the CLK pin; small input load on the pin
XMI1n CKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMI1p CKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMI2n CK CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMI2p CK CKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* ================= phase 1 =================
* X1 = NAND(CK, F2): low (phase 1 on) only while CK is high and phase 2's P2D is down plus the gap
XMA1na X1 CK A1S VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMA1nb A1S F2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMA1pa X1 CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMA1pb X1 F2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* A1 = NOT X1: the early phase-1 node; it feeds the P1 pair and the P1D delay chain
XMB1n A1 X1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMB1p A1 X1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
* P1 pair: true side A1 -> inverter -> P1N; complement side A1 -> tg -> P1T (matched delay)
XMC1n P1N A1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMC1p P1N A1 VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
XTC1 A1 P1T VDD VSS VDD VSS tg W=1.5u L=0.13u
* output drivers for the real loads (see the header); pMOS about 2.3x the nMOS for equal edges
XMD1an P1 P1N VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMD1ap P1 P1N VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
XMD1bn P1B P1T VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMD1bp P1B P1T VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
* P1D delay chain: three long-channel inverters (L = 1.5 um) and a fast squaring inverter, A1 -> E1D
* (same polarity): PD starts to fall only after P is below 10 % of VDD, with > 1 ns to spare
XME1an E1A A1 VSS VSS sg13_lv_nmos w=0.5u l=1.5u ng=1 m=1
XME1ap E1A A1 VDD VDD sg13_lv_pmos w=1.2u l=1.5u ng=1 m=1
XME1bn E1B E1A VSS VSS sg13_lv_nmos w=0.5u l=1.5u ng=1 m=1
XME1bp E1B E1A VDD VDD sg13_lv_pmos w=1.2u l=1.5u ng=1 m=1
XME1cn E1C E1B VSS VSS sg13_lv_nmos w=0.5u l=1.5u ng=1 m=1
XME1cp E1C E1B VDD VDD sg13_lv_pmos w=1.2u l=1.5u ng=1 m=1
XME1dn E1D E1C VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XME1dp E1D E1C VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* P1D pair, as the P1 pair
XMF1n D1N E1D VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMF1p D1N E1D VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
XTF1 E1D D1T VDD VSS VDD VSS tg W=1.5u L=0.13u
XMH1an P1D D1N VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMH1ap P1D D1N VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
XMH1bn P1DB D1T VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMH1bp P1DB D1T VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
* gap chain: from the P1D output node itself, five inversions -> F1 = NOT P1D, delayed by the gap:
* a small input inverter (light load on P1D), three L = 2.5 um inverters, a fast output inverter
XMJ1an J1A P1D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMJ1ap J1A P1D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMJ1bn J1B J1A VSS VSS sg13_lv_nmos w=0.5u l=2.5u ng=1 m=1
XMJ1bp J1B J1A VDD VDD sg13_lv_pmos w=1.2u l=2.5u ng=1 m=1
XMJ1cn J1C J1B VSS VSS sg13_lv_nmos w=0.5u l=2.5u ng=1 m=1
XMJ1cp J1C J1B VDD VDD sg13_lv_pmos w=1.2u l=2.5u ng=1 m=1
XMJ1dn J1D J1C VSS VSS sg13_lv_nmos w=0.5u l=2.5u ng=1 m=1
XMJ1dp J1D J1C VDD VDD sg13_lv_pmos w=1.2u l=2.5u ng=1 m=1
XMJ1en F1 J1D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMJ1ep F1 J1D VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* ================= phase 2 (mirror of phase 1, from CKB and F1) =================
XMA2na X2 CKB A2S VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMA2nb A2S F1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMA2pa X2 CKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMA2pb X2 F1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMB2n A2 X2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMB2p A2 X2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMC2n P2N A2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMC2p P2N A2 VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
XTC2 A2 P2T VDD VSS VDD VSS tg W=1.5u L=0.13u
XMD2an P2 P2N VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMD2ap P2 P2N VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
XMD2bn P2B P2T VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMD2bp P2B P2T VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
XME2an E2A A2 VSS VSS sg13_lv_nmos w=0.5u l=1.5u ng=1 m=1
XME2ap E2A A2 VDD VDD sg13_lv_pmos w=1.2u l=1.5u ng=1 m=1
XME2bn E2B E2A VSS VSS sg13_lv_nmos w=0.5u l=1.5u ng=1 m=1
XME2bp E2B E2A VDD VDD sg13_lv_pmos w=1.2u l=1.5u ng=1 m=1
XME2cn E2C E2B VSS VSS sg13_lv_nmos w=0.5u l=1.5u ng=1 m=1
XME2cp E2C E2B VDD VDD sg13_lv_pmos w=1.2u l=1.5u ng=1 m=1
XME2dn E2D E2C VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XME2dp E2D E2C VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMF2n D2N E2D VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMF2p D2N E2D VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
XTF2 E2D D2T VDD VSS VDD VSS tg W=1.5u L=0.13u
XMH2an P2D D2N VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMH2ap P2D D2N VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
XMH2bn P2DB D2T VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMH2bp P2DB D2T VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
XMJ2an J2A P2D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMJ2ap J2A P2D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMJ2bn J2B J2A VSS VSS sg13_lv_nmos w=0.5u l=2.5u ng=1 m=1
XMJ2bp J2B J2A VDD VDD sg13_lv_pmos w=1.2u l=2.5u ng=1 m=1
XMJ2cn J2C J2B VSS VSS sg13_lv_nmos w=0.5u l=2.5u ng=1 m=1
XMJ2cp J2C J2B VDD VDD sg13_lv_pmos w=1.2u l=2.5u ng=1 m=1
XMJ2dn J2D J2C VSS VSS sg13_lv_nmos w=0.5u l=2.5u ng=1 m=1
XMJ2dp J2D J2C VDD VDD sg13_lv_pmos w=1.2u l=2.5u ng=1 m=1
XMJ2en F2 J2D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMJ2ep F2 J2D VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends clkgen
