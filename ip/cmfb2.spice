* cmfb2: switched-capacitor common-mode feedback of ota2 (tetdrift's second integrator); cmfb1's
* circuit, scaled to ota2's load.
* Ports: VDD VSS (switch bodies only: no static current); OUTP OUTN, ota2's outputs; CMC, ota2's
*   common-mode control input; VOCM (VDD/2); VBCM, ota2's replica level for CMC; P1 P1B P2 P2B.
* Sense caps CSP, CSN (0.4 pF each) from the outputs to CMC; refresh caps CRP, CRN (0.1 pF each)
*   charged to VOCM - VBCM in phase 1 and put across (OUT, CMC) in phase 2, so in steady state
*   CMC - (OUTP + OUTN)/2 = VBCM - VOCM (see cmfb1). CMC also sees ota2's sinks (2 x 340 um2): the
*   sense caps are 0.4 pF so the common-mode loop keeps pace with ota2's 1e-3 settling.
*   Bottom plates (MINUS) face the outputs and VOCM; top plates face CMC and VBCM.
.subckt cmfb2 VDD VSS OUTP OUTN CMC VOCM VBCM P1 P1B P2 P2B
* Sense caps, 16.2u x 16.2u = 0.40 pF.
XCSP CMC OUTP cap_cmim w=16.2u l=16.2u
XCSN CMC OUTN cap_cmim w=16.2u l=16.2u
* Refresh caps, 8.1u x 8.1u = 0.10 pF.
XCRP TP BP cap_cmim w=8.1u l=8.1u
XCRN TN BN cap_cmim w=8.1u l=8.1u
* Phase 1: refresh caps across (VOCM, VBCM).
XS1 BP VOCM P1 P1B VDD VSS tg W=1u
XS2 TP VBCM P1 P1B VDD VSS tg W=1u
XS3 BN VOCM P1 P1B VDD VSS tg W=1u
XS4 TN VBCM P1 P1B VDD VSS tg W=1u
* Phase 2: refresh caps across (OUT, CMC).
XS5 BP OUTP P2 P2B VDD VSS tg W=1u
XS6 TP CMC P2 P2B VDD VSS tg W=1u
XS7 BN OUTN P2 P2B VDD VSS tg W=1u
XS8 TN CMC P2 P2B VDD VSS tg W=1u
.ends cmfb2
