* ota1_offset: OTA1 input-referred offset, one mismatch sample a run (review R2)
* The loop of ota1_dc at zero differential output: Vin_diff = -Vout_diff around VCMI = 0.2 V.
* With OTA gain A the operating point gives Vin_diff = A/(1 + A) times the input that zeroes the
* output, so vos_mv = V(INP) - V(INN) in mV is the signed offset within 1/A (below 0.01 %).
* (A servo gain of 100 let 7 of 50 samples settle on a false operating point with the inputs at
* +-15 V; with unity gain the inputs stay within the output's range.) The output
* common mode is held at VOCM by a bench-side loop around CMC. OTA1's current comes from the bias
* cell (review R3). Prints vos_mv, vicm_v (input CM) and vsd_tail_v (tail device Vsd).
.param vdd=1.2
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VCMI vcmi 0 0.2
VOCM vocm 0 {vdd/2}
Xb vdd 0 ib1 ib2 bias
* IB2 conducts into a bench-side pMOS diode (OTA2 is not in this bench).
XD2 ib2 ib2 vdd vdd sg13_lv_pmos w=45u l=10u ng=5
Xdut vdda 0 inp inn outp outn cmc ib1 vbcm ota1
Eod vod 0 outp outn 1
Ep inp vcmi vod 0 -0.5
En inn vcmi vod 0 0.5
Ecm cmc vbcm vol='(v(outp)+v(outn))/2-v(vocm)'
.control
op
let vos = (v(inp) - v(inn))*1e3
let vicm = (v(inp) + v(inn))/2
let vsdt = v(vdda) - v(xdut.tail)
echo "vos_mv = $&vos"
echo "vicm_v = $&vicm"
echo "vsd_tail_v = $&vsdt"
.endc
.end
