* caps1: the first integrator's cap_cmim arrays, per side Cs = 2.0 pF, Cr = 2.0 pF, Ci = 16 pF.
* Ports: T = top plate (cap_cmim PLUS, on TopMetal1, small parasitic to substrate) goes to the
* summing node / OTA input side; B = bottom plate (MINUS, larger parasitic to substrate) is the
* driven side (MINUS, on Metal5). CS/CR/CI = sampling, reference (DAC) and integrating capacitors;
* P/N = + and - side. VSS: the dummy ring's plates (layout only; no device of this netlist uses it,
* but without the port the drawn dummies float in every simulation of the extracted cell and skew
* Cr/Cs by 0.25 %: docs/notes/caps1-dummy-vss.md).
* Unit: cap_cmim w = l = 25.77 um, 1.5 fF/um2 x 664.1 um2 + 40 aF/um x 103.1 um = 1.000 pF at
* cap_typ (0.9x / 1.1x area term at cap_bcs / cap_wcs). Counts: Cs 2, Cr 2, Ci 16 units a side,
* 40 units in all; every value is a whole number of the same unit, so the ratios Cr/Cs = 1 (full
* scale) and Cs/Ci = 1/8 hold against the area and perimeter terms alike.
* Instances: Cs and Cr units are separate instances (each draws its own mismatch), because Cr/Cs
* sets full scale and the + and - sides' match sets the differential charge; these eight units
* go to the centre of the common-centroid array. Ci is one instance with m = 16 a side (one
* mismatch draw): Ci sets only a1 = Cs/Ci, which the loop tolerates to a few percent.
* Dummies (a ring of unit cells around the array, plates tied to VSS) are a layout matter: they
* are drawn by layout/integ1.py and carry no signal, so they are not in this netlist; LVS drops
* shorted dummies.
* No wire or substrate parasitic is estimated here: the kit's cap_cmim model has none (it says
* parasitics come from extraction), and the extracted caps1 will bring the real ones.
.subckt caps1 CSPT CSPB CSNT CSNB CRPT CRPB CRNT CRNB CIPT CIPB CINT CINB VSS
* Cs+ (2 units)
XCSP1 CSPT CSPB cap_cmim w=25.77u l=25.77u
XCSP2 CSPT CSPB cap_cmim w=25.77u l=25.77u
* Cs- (2 units)
XCSN1 CSNT CSNB cap_cmim w=25.77u l=25.77u
XCSN2 CSNT CSNB cap_cmim w=25.77u l=25.77u
* Cr+ (2 units)
XCRP1 CRPT CRPB cap_cmim w=25.77u l=25.77u
XCRP2 CRPT CRPB cap_cmim w=25.77u l=25.77u
* Cr- (2 units)
XCRN1 CRNT CRNB cap_cmim w=25.77u l=25.77u
XCRN2 CRNT CRNB cap_cmim w=25.77u l=25.77u
* Ci+ and Ci- (16 units each, m = 16)
XCIP CIPT CIPB cap_cmim w=25.77u l=25.77u m=16
XCIN CINT CINB cap_cmim w=25.77u l=25.77u m=16
.ends caps1
