* caps2: the second integrator's cap_cmim arrays, per side Cs2 = 0.8 pF, Cr2 = 0.2 pF, Ci2 = 2 pF.
* Ports as caps1's: T = top plate (cap_cmim PLUS, on TopMetal1, small parasitic to substrate), to
* the summing node / OTA input side; B = bottom plate (MINUS, on Metal5, larger parasitic), the
* driven side. CS/CR/CI = sampling, reference (DAC) and integrating capacitors; P/N = + and - side.
* VSS: the dummy ring's plates (layout only; no device here uses it, but without the port the drawn
* dummies would float in every simulation of the extracted cell: docs/notes/caps1-dummy-vss.md).
* Unit: cap_cmim w = l = 11.49 um, 1.5 fF/um2 x 132.0 um2 + 40 aF/um x 46.0 um = 0.200 pF at
* cap_typ. Counts: Cs2 4, Cr2 1, Ci2 10 units a side, 30 in all; the ratios 4 : 1 : 10 that set
* the NTF are whole numbers of one unit, so they hold against the area and perimeter terms alike.
* Instances: one a capacitor and side, as the lines of ip/integ2.spice that this cell replaces
* (XCSP m=4 ... XCIN m=10, in the same order), so the schematic simulates exactly as before and
* mismatch samples draw the same: the second integrator's errors are shaped by the first's gain,
* and each side's Cr2/Cs2 is laid out common-centroid (layout/integ2.py).
* Dummies (a ring of unit cells around the array, plates tied to VSS) are drawn by layout/integ2.py
* and carry no signal, so they are not in this netlist; LVS drops shorted dummies.
.subckt caps2 CSPT CSPB CSNT CSNB CRPT CRPB CRNT CRNB CIPT CIPB CINT CINB VSS
XCSP CSPT CSPB cap_cmim w=11.49u l=11.49u m=4
XCSN CSNT CSNB cap_cmim w=11.49u l=11.49u m=4
XCRP CRPT CRPB cap_cmim w=11.49u l=11.49u m=1
XCRN CRNT CRNB cap_cmim w=11.49u l=11.49u m=1
XCIP CIPT CIPB cap_cmim w=11.49u l=11.49u m=10
XCIN CINT CINB cap_cmim w=11.49u l=11.49u m=10
.ends caps2
