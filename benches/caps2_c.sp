caps2_c: caps2's capacitances, each between its own plates with every other port at AC ground
* benches/caps1_c.sp for the second integrator: one caps2 instance per capacitor, its bottom plate
* driven with 1 V AC at 1 kHz, its top plate held at 0 V through a 0 V source whose current gives
* C = |I| / (2 pi f). Prints the DAC weight's error of each side, |4 Cr2/Cs2 - 1| (Cr2 is one unit,
* Cs2 four), the larger of the two, in percent, and the six values.
.param vdd=1.2
XSP tsp bsp 0 0 0 0 0 0 0 0 0 0 0 caps2
XSN 0 0 tsn bsn 0 0 0 0 0 0 0 0 0 caps2
XRP 0 0 0 0 trp brp 0 0 0 0 0 0 0 caps2
XRN 0 0 0 0 0 0 trn brn 0 0 0 0 0 caps2
XIP 0 0 0 0 0 0 0 0 tip bip 0 0 0 caps2
XIN 0 0 0 0 0 0 0 0 0 0 tin bin 0 caps2
VBSP bsp 0 dc 0 ac 1
VBSN bsn 0 dc 0 ac 1
VBRP brp 0 dc 0 ac 1
VBRN brn 0 dc 0 ac 1
VBIP bip 0 dc 0 ac 1
VBIN bin 0 dc 0 ac 1
VTSP tsp 0 0
VTSN tsn 0 0
VTRP trp 0 0
VTRN trn 0 0
VTIP tip 0 0
VTIN tin 0 0
.control
ac lin 1 1k 1k
let w = 2 * pi * 1e3
let csp = mag(i(vtsp)) / w
let csn = mag(i(vtsn)) / w
let crp = mag(i(vtrp)) / w
let crn = mag(i(vtrn)) / w
let cip = mag(i(vtip)) / w
let cin = mag(i(vtin)) / w
let ep = abs(4 * crp / csp - 1) * 100
let en = abs(4 * crn / csn - 1) * 100
let err = ep
if en > ep
  let err = en
end
echo "cr_cs_err_pct = $&err"
let s = 1e12
let csp = csp * s
let csn = csn * s
let crp = crp * s
let crn = crn * s
let cip = cip * s
let cin = cin * s
echo "cs_p_pf = $&csp"
echo "cs_n_pf = $&csn"
echo "cr_p_pf = $&crp"
echo "cr_n_pf = $&crn"
echo "ci_p_pf = $&cip"
echo "ci_n_pf = $&cin"
.endc
.end
