* cmfb1: switched-capacitor common-mode feedback of ota1 (tetdrift's first integrator).
* Ports: VDD VSS (switch bodies only: no static current); OUTP OUTN, ota1's outputs; CMC, ota1's
*   common-mode control input (the nMOS folding sinks' gates); VOCM, the wanted output common mode
*   (VDD/2); VBCM, ota1's replica level for CMC; P1 P1B P2 P2B, the non-overlapping phases and
*   their complements.
* Sense caps CSP, CSN (1.0 pF each) hold CMC at the outputs' mean minus a stored voltage. Refresh
*   caps CRP, CRN (0.25 pF each) are charged to VOCM - VBCM in phase 1 and put across (OUT, CMC) in
*   phase 2, in parallel with the sense caps. In steady state the sense caps hold VOCM - VBCM, so
*   CMC - (OUTP + OUTN)/2 = VBCM - VOCM: the output common mode sits at VOCM plus the small error
*   of the replica (the CMC the OTA needs, less VBCM). An output common mode too high raises CMC,
*   the sinks pull harder and the outputs fall: negative feedback.
* Sizes: CMC also sees the sinks' gates (2 x 900 um2, a few pF), which divide the sensed output
*   common mode. With 0.49 pF sense caps the common-mode loop was so slow that the common-mode
*   disturbance of each slewing step (about 50 mV) was still settling 400 ns later and leaked into
*   the differential output through the halves' unequal gate capacitance (6e-4 error at ss_cold);
*   1.0 pF sense caps bring that to 2e-6 at ss_cold (scratch run, phase-2 network). The refresh
*   caps correct a stored error by Cr/(Cr + Cs) = 1/5 a cycle; after reset (CMC at VBCM, caps at
*   VOCM and VBCM) the loop starts near its steady state.
*   Bottom plates (MINUS) face the driven outputs and VOCM; top plates face CMC and VBCM.
*   Switches: minimum tg (W = 1 um): 0.25 pF through tens of kOhm is a few ns, against 976 ns.
.subckt cmfb1 VDD VSS OUTP OUTN CMC VOCM VBCM P1 P1B P2 P2B
* Sense caps: CMC (top) to each output (bottom), 25.8u x 25.8u = 1.0 pF.
XCSP CMC OUTP cap_cmim w=25.8u l=25.8u
XCSN CMC OUTN cap_cmim w=25.8u l=25.8u
* Refresh caps, 12.9u x 12.9u = 0.25 pF: top plate node TP/TN, bottom plate node BP/BN.
XCRP TP BP cap_cmim w=12.9u l=12.9u
XCRN TN BN cap_cmim w=12.9u l=12.9u
* Phase 1: refresh caps across (VOCM, VBCM).
XS1 BP VOCM P1 P1B VDD VSS tg W=1u
XS2 TP VBCM P1 P1B VDD VSS tg W=1u
XS3 BN VOCM P1 P1B VDD VSS tg W=1u
XS4 TN VBCM P1 P1B VDD VSS tg W=1u
* Phase 2: refresh caps across (OUT, CMC), in parallel with the sense caps.
XS5 BP OUTP P2 P2B VDD VSS tg W=1u
XS6 TP CMC P2 P2B VDD VSS tg W=1u
XS7 BN OUTN P2 P2B VDD VSS tg W=1u
XS8 TN CMC P2 P2B VDD VSS tg W=1u
.ends cmfb1
