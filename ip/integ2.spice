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
* Sampling switches at mid-rail (OTA1's outputs, VOCM): W = 8 um, about 4.7 kOhm at ss_cold,
* 3.8 ns into 0.8 pF.
XS1P CSPB INP P1D P1DB VDD VSS tg W=8u
XS2P CSPB VOCM P2D P2DB VDD VSS tg W=8u
XS1N CSNB INN P1D P1DB VDD VSS tg W=8u
XS2N CSNB VOCM P2D P2DB VDD VSS tg W=8u
* DAC of 0.2 pF: minimum switches suffice (4 ns into 0.2 pF at mid-rail, ss_cold, for the short).
XRPP CRPB VREFP DP DPB VDD VSS tg W=1u
XRPN CRPB VREFN DN DNB VDD VSS tg W=1u
XRNN CRNB VREFN DP DPB VDD VSS tg W=1u
XRNP CRNB VREFP DN DNB VDD VSS tg W=1u
XRSH CRPB CRNB SH SHB VDD VSS tg W=1u
* Top plates.
XT1P SP VCMI P1 P1B VDD VSS tg W=2u
XT1N SN VCMI P1 P1B VDD VSS tg W=2u
XT2P SP GN P2 P2B VDD VSS tg W=2u
XT2N SN GP P2 P2B VDD VSS tg W=2u
* Reset switches (review R4, C3): both OTA inputs to VCMI, the outputs to each other and to VOCM,
* CMC to VBCM. With CMC pinned the sinks carry the replica's current, and the difference from
* what the OTA needs flows through the output ties: the outputs sit off VOCM by the replica error
* times (1 + gm_sink Ron), which the sense caps store and release adds back (review C3: 1 um ties,
* about 38 kOhm at ss_cold, put OTA2 49 mV off). The ties are sized for gm_sink Ron <= 0.2 at
* ss_cold (architecture): OTA2's sink gm is at most about 0.12 mS there, so Ron <= about 1.6 k Ohm
* at mid-rail, W = 24u (tg Ron x W is about 38 kOhm um at mid-rail, ss_cold; see the input
* switches). Their junctions load the outputs (counted in the OTA's load: a few hundred fF against
* Ci); their release kick is common mode and mostly cancels between the tg halves. The input ties,
* the output short and the CMC pin carry no DC current: minimum size.
XZGP GP VCMI RST RSTB VDD VSS tg W=1u
XZGN GN VCMI RST RSTB VDD VSS tg W=1u
XZOP OUTP VOCM RST RSTB VDD VSS tg W=24u
XZON OUTN VOCM RST RSTB VDD VSS tg W=24u
XZOO OUTP OUTN RST RSTB VDD VSS tg W=1u
XZCM CMC VBCM RST RSTB VDD VSS tg W=1u
.ends integ2
