* model_caps: the first integrator's capacitors as the model takes them (benches/model.py; issue 12,
* part 1, docs/notes/dc-gain-error.md). integ1 ties the top plates of Cs+ and Cr+ to one node (SP)
* and those of Cs- and Cr- to another (SN), so the charge that a bottom plate's step sends into the
* integrator is its capacitor's own plus the coupling of its wiring to the other capacitor's top
* plate: here each of Cs and Cr is measured into its side's joined top. One caps1 instance per
* capacitor: its bottom plate driven with 1 V AC at 1 kHz, its (joined) top held at 0 V through a
* 0 V source whose current gives C = |I| / (2 pi f), every other port at AC ground (as in
* benches/caps1_c.sp, which measures each capacitor into its own top alone). Ci into its top (the
* OTA input). Prints each value in pF, the sides' means, and cs_cr_pct = (Cs / Cr - 1) in %, the
* modulator's DC gain error from the capacitors. The model takes CS = cs_pf, CR = CS / (1 +
* cs_cr_pct / 100) and CI1 = ci_pf.
* caps1 ports: CSPT CSPB CSNT CSNB CRPT CRPB CRNT CRNB CIPT CIPB CINT CINB VSS
XSP tsp bsp 0 0 tsp 0 0 0 0 0 0 0 0 caps1
XRP trp 0 0 0 trp brp 0 0 0 0 0 0 0 caps1
XSN 0 0 tsn bsn 0 0 tsn 0 0 0 0 0 0 caps1
XRN 0 0 trn 0 0 0 trn brn 0 0 0 0 0 caps1
XIP 0 0 0 0 0 0 0 0 tip bip 0 0 0 caps1
XIN 0 0 0 0 0 0 0 0 0 0 tin bin 0 caps1
VBSP bsp 0 dc 0 ac 1
VBRP brp 0 dc 0 ac 1
VBSN bsn 0 dc 0 ac 1
VBRN brn 0 dc 0 ac 1
VBIP bip 0 dc 0 ac 1
VBIN bin 0 dc 0 ac 1
VTSP tsp 0 0
VTRP trp 0 0
VTSN tsn 0 0
VTRN trn 0 0
VTIP tip 0 0
VTIN tin 0 0
.control
ac lin 1 1k 1k
let s = 1e12 / (2 * pi * 1e3)
let csp = mag(i(vtsp)) * s
let crp = mag(i(vtrp)) * s
let csn = mag(i(vtsn)) * s
let crn = mag(i(vtrn)) * s
let cip = mag(i(vtip)) * s
let cin = mag(i(vtin)) * s
let cs = (csp + csn) / 2
let cr = (crp + crn) / 2
let ci = (cip + cin) / 2
let fs_gain_pct = (cs / cr - 1) * 100
echo "cs_p_pf = $&csp"
echo "cs_n_pf = $&csn"
echo "cr_p_pf = $&crp"
echo "cr_n_pf = $&crn"
echo "ci_p_pf = $&cip"
echo "ci_n_pf = $&cin"
echo "cs_pf = $&cs"
echo "cr_pf = $&cr"
echo "ci_pf = $&ci"
echo "cs_cr_pct = $&fs_gain_pct"
.endc
.end
