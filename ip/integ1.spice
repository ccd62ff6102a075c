* integ1: the first integrator of tetdrift (plain subcircuit, .include'd by the decks; its leaf
* cells ota1, cmfb1, caps1 and sw1 are the signoff library's).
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
* Switches: every transmission gate of the first integrator is a device pair of sw1 (ip/sw1.spice,
* drawn by layout/switches.py), where the reasons for their sizes stand. Ports: those of integ1 that
* the switches touch, then its inner nodes (summing nodes, bottom plates, OTA inputs, CMC).
XSW VDD VSS AP AN VREFP VREFN VCMI VOCM P1 P1B P1D P1DB P2 P2B P2D P2DB
+ DP DPB DN DNB SH SHB RST RSTB SP SN CSPB CSNB CRPB CRNB GP GN OUTP OUTN CMC VBCM sw1
.ends integ1
