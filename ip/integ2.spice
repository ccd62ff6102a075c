* integ2: the second integrator of tetdrift (plain subcircuit, .include'd by the decks).
* Same structure as integ1 without the input swap: phase 1 samples OTA1's outputs (INP, INN) on
* the Cs2 bottoms with the tops at VCMI; phase 2 puts both Cs2 bottoms on VOCM (issue 4, case 1:
* a driven level in both phases returns OTA2's input common mode to VCMI every cycle, where bottoms
* only shorted together would leave it to strays and leakage) and joins the tops to OTA2's inputs.
* Cr2: shorted bottoms in phase 1, VREFP/VREFN by D in phase 2 (DP: Cr2+ on VREFP).
* Values per side: Cs2 = 0.8 pF, Cr2 = 0.2 pF (Cr2 (VREFP - VREFN) / Cs2 = 1/4 keeps the x1-to-DAC
* ratio of 2 a1 for x1 in volts), Ci2 = 2 pF (a2 = 0.5 with x2 in its own scale), all of one
* 0.2 pF unit (cap_cmim 11.49 um square: 1.5 fF/um2 x 132.0 um2 + 40 aF/um x 46.0 um = 0.200 pF),
* so the ratios that set the NTF are whole numbers of units: 4 : 1 : 10.
.subckt integ2 VDD VSS INP INN VREFP VREFN VCMI VOCM P1 P1B P1D P1DB P2 P2B P2D P2DB
+ DP DPB DN DNB SH SHB RST RSTB IB OUTP OUTN
XOTA VDD VSS GP GN OUTP OUTN CMC IB VBCM ota2
XCMFB VDD VSS OUTP OUTN CMC VOCM VBCM P1 P1B P2 P2B cmfb2
* Capacitors (caps2, drawn: layout/integ2.py): top plate (T, PLUS) at the summing node or OTA input,
* bottom plate (B) on the driven side; the dummy ring on VSS.
* caps2 ports: CSPT CSPB CSNT CSNB CRPT CRPB CRNT CRNB CIPT CIPB CINT CINB VSS
XCAP SP CSPB SN CSNB SP CRPB SN CRNB GN OUTP GP OUTN VSS caps2
* Switches: every transmission gate of the second integrator is a device pair of sw2 (ip/sw2.spice,
* drawn by layout/switches.py), where the reasons for their sizes stand. Ports: those of integ2 that
* the switches touch, then its inner nodes (summing nodes, bottom plates, OTA inputs, CMC).
XSW VDD VSS INP INN VREFP VREFN VCMI VOCM P1 P1B P1D P1DB P2 P2B P2D P2DB
+ DP DPB DN DNB SH SHB RST RSTB SP SN CSPB CSNB CRPB CRNB GP GN OUTP OUTN CMC VBCM sw2
.ends integ2
