* clkgen: two-phase non-overlapping clock generator of tetdrift (cross-coupled three-input NANDs).
* Ports: VDD VSS CLK (master clock, phase 1 while high) and the eight phase outputs:
*   P1 P1B   phase 1 and complement (top-plate switches)
*   P1D P1DB delayed phase 1 and complement (bottom-plate switches: P1 falls first, P1D after)
*   P2 P2B P2D P2DB likewise for phase 2.
* Non-overlap: phase 1 starts through X1 = NAND3(CLK, P2DB, G2B): P2DB is the loaded complement
* output of phase 2's bottom-plate pair, so X1 can fall only after P2D's own output node has gone
* low, and G2B = NOT P2D through one slow inverter adds the gap; phase 2 likewise from CKB, P1DB and
* G1B. A phase ends as soon as its clock input falls (no delay on the disabling side).
* P-to-PD advance: PD is driven from the same node A as P through one slow inverter and a squaring
* inverter, so PD starts to fall only after P is down.
* Complements: each output pair is driven from one node: the true side through an inverter, the
* complement side through an always-on tg of matching delay, so P and PB switch on nearly the same
* edge. (Weak cross-coupled keepers between the two pre-driver nodes were taken out:
* docs/notes/digital-keepers.md.)
* Cost in the whole-modulator transient (review C1, docs/notes/clkgen-stages.md): every gate stage
* that switches at its own time costs the transient timepoints and Newton iterations. The first cut
* had a two-inverter input buffer, three L = 1.5 um inverters and a squaring inverter for the
* advance and five inverters for the gap (16 internal nodes a phase, about 1,700 of the modulator's
* 3,600 iterations a cycle against ideal bench phases); this one has one slow inverter for each
* delay (11 internal nodes a phase, the NAND3 stack's two among them). benches/clk.sp: gap
* 5.4-7.3 ns, advance 1.75-2.4 ns, edges under 1.1 ns over tt, ss_cold and ff_hot (limits 3-20 ns,
* 1 ns, 2 ns).
* Loads (review C7): P1 and P2 drive about 20 um of tg nMOS gates (integ1 and integ2 top plates,
* cmfb1 and cmfb2), P1B and P2B twice that in pMOS; P1D and P2D drive the sampling switches, 48 um
* of nMOS, P1DB and P2DB 96 um of pMOS: about 50, 100, 110 and 220 fF of gate with some wire.
* Drivers nMOS 1.5 um, pMOS 3.5 um (a quarter of the first cut's, which was sized for 0.5 pF and
* gave 0.1 ns edges: each sharp edge cost the whole-modulator transient timepoints and, with the
* first integrator's switches, stops). benches/clk.sp loads each output with its real gate load
* and holds the edges under 2 ns and the advance over 1 ns.
.subckt clkgen VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB

* ---- CKB for phase 2; phase 1's NAND takes the CLK pin itself (one stage less on each edge)
XMI1n CKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMI1p CKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* ================= phase 1 =================
* X1 = NAND3(CLK, P2DB, G2B): low (phase 1 on) only while CLK is high, P2D's output is
* down and the gap has run. nMOS 3 um in a stack of three (about a 1 um inverter's pull-down);
* G2B, the last to arrive, at the top of the stack next to the output.
XMA1na X1 G2B A1S VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMA1nb A1S P2DB A1T VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMA1nc A1T CLK VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMA1pa X1 G2B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMA1pb X1 P2DB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMA1pc X1 CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* A1 = NOT X1: the early phase-1 node; it feeds the P1 pair and the P1D delay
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
* P1D delay: one slow inverter (L = 4 um: about 1.8 ns of advance at tt) into a squaring
* inverter, A1 -> E1D (same polarity)
XME1an E1A A1 VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XME1ap E1A A1 VDD VDD sg13_lv_pmos w=1.2u l=4u ng=1 m=1
XME1dn E1D E1A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XME1dp E1D E1A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* P1D pair, as the P1 pair
XMF1n D1N E1D VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMF1p D1N E1D VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
XTF1 E1D D1T VDD VSS VDD VSS tg W=1.5u L=0.13u
XMH1an P1D D1N VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMH1ap P1D D1N VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
XMH1bn P1DB D1T VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMH1bp P1DB D1T VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
* gap: G1B = NOT P1D from the loaded P1D node through one slow inverter (L = 8 um: about
* 5.6 ns at tt); it enables phase 2's NAND only after P1D has been down that long
XMG1n G1B P1D VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 m=1
XMG1p G1B P1D VDD VDD sg13_lv_pmos w=1.2u l=8u ng=1 m=1

* ================= phase 2 =================
* X2 = NAND3(CKB, P1DB, G1B): low (phase 2 on) only while CKB is high, P1D's output is
* down and the gap has run. nMOS 3 um in a stack of three (about a 1 um inverter's pull-down);
* G1B, the last to arrive, at the top of the stack next to the output.
XMA2na X2 G1B A2S VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMA2nb A2S P1DB A2T VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMA2nc A2T CKB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMA2pa X2 G1B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMA2pb X2 P1DB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMA2pc X2 CKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* A2 = NOT X2: the early phase-2 node; it feeds the P2 pair and the P2D delay
XMB2n A2 X2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMB2p A2 X2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
* P2 pair: true side A2 -> inverter -> P2N; complement side A2 -> tg -> P2T (matched delay)
XMC2n P2N A2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMC2p P2N A2 VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
XTC2 A2 P2T VDD VSS VDD VSS tg W=1.5u L=0.13u
* output drivers for the real loads (see the header); pMOS about 2.3x the nMOS for equal edges
XMD2an P2 P2N VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMD2ap P2 P2N VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
XMD2bn P2B P2T VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMD2bp P2B P2T VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
* P2D delay: one slow inverter (L = 4 um: about 1.8 ns of advance at tt) into a squaring
* inverter, A2 -> E2D (same polarity)
XME2an E2A A2 VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XME2ap E2A A2 VDD VDD sg13_lv_pmos w=1.2u l=4u ng=1 m=1
XME2dn E2D E2A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XME2dp E2D E2A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* P2D pair, as the P2 pair
XMF2n D2N E2D VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMF2p D2N E2D VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
XTF2 E2D D2T VDD VSS VDD VSS tg W=1.5u L=0.13u
XMH2an P2D D2N VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMH2ap P2D D2N VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
XMH2bn P2DB D2T VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMH2bp P2DB D2T VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
* gap: G2B = NOT P2D from the loaded P2D node through one slow inverter (L = 8 um: about
* 5.6 ns at tt); it enables phase 1's NAND only after P2D has been down that long
XMG2n G2B P2D VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 m=1
XMG2p G2B P2D VDD VDD sg13_lv_pmos w=1.2u l=8u ng=1 m=1
.ends clkgen
