* integ1: the first integrator of tetdrift (plain subcircuit, .include'd by the decks; its leaf
* cells ota1, cmfb1, caps1 and tg are the signoff library's).
* Delaying, bottom-plate-sampled SC integrator with input swap (architecture, "Signal path"):
*   phase 1 (P1, bottoms on P1D): tops of Cs+/Cr+ (node SP) and Cs-/Cr- (SN) at VCMI; Cs+ bottom
*     takes AP, Cs- bottom takes AN; the Cr bottoms are shorted together (SH = P1D).
*   phase 2 (P2, bottoms on P2D): SP joins the OTA's INN input (node GN), SN joins INP (GP);
*     Cs+ bottom takes AN, Cs- bottom takes AP (the swap: 2 Cs Vin of purely differential charge);
*     Cr bottoms go to VREFP/VREFN by D: DP (D = 1) puts Cr+ on VREFP and Cr- on VREFN, DN the
*     crossed pair, so y = +1 subtracts FS = Cr (VREFP - VREFN) / (2 Cs) = 0.5 V.
*   Ci+ runs from GN to OUTP and Ci- from GP to OUTN: OUTP - OUTN rises by 2 Cs Vin / Ci per cycle.
* Reset (RST high, clock running, review R4): both OTA inputs to VCMI, both outputs to VOCM and
*   to each other, CMC to VBCM. No switch goes straight across Ci.
* Ports: AP AN (input after the test-mode mux), OUTP OUTN, IB (OTA1 bias, sunk by bias.IB1).
.subckt integ1 VDD VSS AP AN VREFP VREFN VCMI VOCM P1 P1B P1D P1DB P2 P2B P2D P2DB
+ DP DPB DN DNB SH SHB RST RSTB IB OUTP OUTN
XOTA VDD VSS GP GN OUTP OUTN CMC IB VBCM ota1
XCMFB VDD VSS OUTP OUTN CMC VOCM VBCM P1 P1B P2 P2B cmfb1
* caps1 ports: CSPT CSPB CSNT CSNB CRPT CRPB CRNT CRNB CIPT CIPB CINT CINB (T = top plate)
XCAP SP CSPB SN CSNB SP CRPB SN CRNB GN OUTP GP OUTN VSS caps1
* Input sampling switches, bottom plates, on the delayed phases, at mid-rail where a tg is at its
* weakest: W = 16 um gives about 2.35 kOhm at ss_cold (1.08 V, 0 C), so Ron Cs = 4.7 ns, and
* 0.27 kOhm at tt (tg Ron sweep, helper run of the first cut; W = 4 um read 9.4 kOhm at ss_cold).
XS1P CSPB AP P1D P1DB VDD VSS tg W=16u
XS2P CSPB AN P2D P2DB VDD VSS tg W=16u
XS1N CSNB AN P1D P1DB VDD VSS tg W=16u
XS2N CSNB AP P2D P2DB VDD VSS tg W=16u
* DAC: reference switches at 1.0 V and 0 V, where one half of the tg is fully on: W = 4 um gives
* about 0.4 kOhm at ss_cold (0.8 ns into Cr). The phase-1 Cr short sits near 0.5 V, mid-rail for
* the tg: W = 8 um (about 2.5 ns into Cr/2 at ss_cold).
XRPP CRPB VREFP DP DPB VDD VSS tg W=4u
XRPN CRPB VREFN DN DNB VDD VSS tg W=4u
XRNN CRNB VREFN DP DPB VDD VSS tg W=4u
XRNP CRNB VREFP DN DNB VDD VSS tg W=4u
XRSH CRPB CRNB SH SHB VDD VSS tg W=8u
* Top-plate switches on P1/P2 (they open first: bottom-plate sampling). At 0.2 V only the nMOS half
* conducts; W = 4 um gives about 600 Ohm there. The phase-1 kick (Cs bottoms on P1D, Cr bottoms
* shorted on SH) took SN below VSS through that Ron (-0.129 V at ff_hot with 0.08 ns SH edges);
* ctrl closes the Cr short in about 1 ns instead, which holds SN at -0.020 V there without
* widening these switches (W = 8 um gave -0.053 V, with more junction and injection on the
* summing node; docs/notes/dac-top-min.md).
XT1P SP VCMI P1 P1B VDD VSS tg W=4u
XT1N SN VCMI P1 P1B VDD VSS tg W=4u
XT2P SP GN P2 P2B VDD VSS tg W=4u
XT2N SN GP P2 P2B VDD VSS tg W=4u
* Reset switches (review R4, C3): both OTA inputs to VCMI, the outputs to each other and to VOCM,
* CMC to VBCM. With CMC pinned the sinks carry the replica's current, and the difference from
* what the OTA needs flows through the output ties: the outputs sit off VOCM by the replica error
* times (1 + gm_sink Ron), which the sense caps store and release adds back (review C3: 1 um ties,
* about 38 kOhm at ss_cold, put OTA2 49 mV off). The ties are sized for gm_sink Ron <= 0.2 at
* ss_cold (architecture): OTA1's sink gm is at most about 0.5 mS there, so Ron <= about 390 Ohm
* at mid-rail, W = 96u (tg Ron x W is about 38 kOhm um at mid-rail, ss_cold; see the input
* switches). Their junctions load the outputs (counted in the OTA's load: a few hundred fF against
* Ci); their release kick is common mode and mostly cancels between the tg halves. The input ties,
* the output short and the CMC pin carry no DC current: minimum size.
XZGP GP VCMI RST RSTB VDD VSS tg W=1u
XZGN GN VCMI RST RSTB VDD VSS tg W=1u
XZOP OUTP VOCM RST RSTB VDD VSS tg W=96u
XZON OUTN VOCM RST RSTB VDD VSS tg W=96u
XZOO OUTP OUTN RST RSTB VDD VSS tg W=1u
XZCM CMC VBCM RST RSTB VDD VSS tg W=1u
.ends integ1
