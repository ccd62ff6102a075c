* ota1_dc: OTA1 DC gain at zero differential output and at +-0.2 V per side (review R2, R12)
* OTA1 takes its bias from the bias cell (review R3). Its input common mode is VCMI = 0.2 V: a
* bench-side differential loop (E sources) sets Vin_diff = Vt - Vout_diff around VCMI, so the DC
* operating point holds the output at the target Vt; the output common mode is held at VOCM by a
* bench-side loop around CMC (CMC = VBCM + (output CM - VOCM)), since cmfb1 has no DC operating
* point. Gain = d(Vout_diff)/d(Vin_diff) from two operating points 4 mV apart in Vt, at Vt = 0
* and at Vt = -0.4 and +0.4 V (+-0.2 V per side). Prints gain_db (zero output), gain_swing_db
* (the lower of the two swing points), vicm_v (input CM), vsd_tail_v (tail device Vsd) and
* iq_ua (OTA1's supply current, its IB diode included).
.param vdd=1.2
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VCMI vcmi 0 0.2
VOCM vocm 0 {vdd/2}
Vt vt 0 0
Xb vdd 0 ib1 ib2 bias
* IB2 conducts into a bench-side pMOS diode (OTA2 is not in this bench).
XD2 ib2 ib2 vdd vdd sg13_lv_pmos w=45u l=10u ng=5
Xdut vdda 0 inp inn outp outn cmc ib1 vbcm ota1
* Differential loop: Vin_diff = Vt - Vout_diff, split about VCMI.
Eod vod 0 outp outn 1
Ep inp vcmi vt vod 0.5
En inn vcmi vod vt 0.5
* Output common-mode loop around CMC.
Ecm cmc vbcm vol='(v(outp)+v(outn))/2-v(vocm)'
.control
set noaskquit
let res = vector(6)
let ivi = vector(6)
let fig = vector(3)
let k = 0
foreach t -0.402 -0.398 -0.002 0.002 0.398 0.402
  alter vt dc=$t
  op
  let res[k] = v(outp) - v(outn)
  let ivi[k] = v(inp) - v(inn)
  if k eq 2
    let fig[0] = (v(inp) + v(inn))/2
    let fig[1] = v(vdda) - v(xdut.tail)
    let fig[2] = -i(vdda)*1e6
  end
  let k = k + 1
end
let g0 = 20*log10((res[3]-res[2])/(ivi[3]-ivi[2]))
let gm = 20*log10((res[1]-res[0])/(ivi[1]-ivi[0]))
let gp = 20*log10((res[5]-res[4])/(ivi[5]-ivi[4]))
let gs = gm
if gp lt gm
  let gs = gp
end
echo "gain_db = $&g0"
echo "gain_swing_db = $&gs"
let vicm = fig[0]
let vsdt = fig[1]
let iq = fig[2]
echo "vicm_v = $&vicm"
echo "vsd_tail_v = $&vsdt"
echo "iq_ua = $&iq"
.endc
.end
