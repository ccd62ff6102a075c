* ota1_dc: OTA1 DC gain at zero differential output and at +-0.2 V per side (review R2, R12, C7)
* OTA1 takes its bias from the bias cell (review R3). Its input common mode is VCMI = 0.2 V: a
* bench-side differential loop (E sources) sets Vin_diff = Vt - Vout_diff around VCMI, so the DC
* operating point holds the output at the target Vt; the output common mode is held at VOCM by a
* bench-side loop around CMC (CMC = VBCM + (output CM - VOCM)), since cmfb1 has no DC operating
* point. Operating points at Vt = 0 and at Vt = -0.4 and +0.4 V (+-0.2 V per side).
* Gain, small-signal (review C7): at each operating point two .tf runs from Vt give
* d(Vout_diff)/dVt and d(Vin_diff)/dVt; their ratio is the open-loop gain d(Vout_diff)/d(Vin_diff)
* there, exactly, since the loop's sources are ideal (Vin_diff's share of Vt, 1/(1 + A), is solved
* as a small-signal quantity, not as a difference of two large ones).
* Cross-check: the same gain from two .op points 4 mV apart in Vt (the first cut's method, whose
* input difference, 4 mV / A, falls to a fraction of a uV at high gain, near the .op tolerance).
* Prints gain_db (small-signal, zero output), gain_swing_db (small-signal, the lower of the two
* swing points), gain_op_db and gain_swing_op_db (the .op pairs), gain_check_db (the largest
* difference between the two readings over the three points), vicm_v (input CM), vsd_tail_v
* (tail device Vsd), iq_ua (OTA1's supply current, its IB diode included), and at zero output
* isink_tail (one folding sink's current over the tail's, review C4) and iload_tail (one load's).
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
Eid vid 0 inp inn 1
Ep inp vcmi vt vod 0.5
En inn vcmi vod vt 0.5
* Output common-mode loop around CMC.
Ecm cmc vbcm vol='(v(outp)+v(outn))/2-v(vocm)'
.control
set noaskquit
let res = vector(6)
let ivi = vector(6)
let gss = vector(3)
let fig = vector(5)
let aod = vector(3)
let aid = vector(3)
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
    let fig[3] = @n.xdut.xm3.nsg13_lv_nmos[ids] / @n.xdut.xmt.nsg13_lv_pmos[ids]
    let fig[4] = @n.xdut.xm9.nsg13_lv_pmos[ids] / @n.xdut.xmt.nsg13_lv_pmos[ids]
  end
  let k = k + 1
end
* small-signal gain at the three operating points (Vt = -0.4, 0, +0.4 V)
let k = 0
foreach t -0.4 0 0.4
  alter vt dc=$t
  tf v(vod) vt
  let aod[k] = transfer_function
  tf v(vid) vt
  let aid[k] = transfer_function
  let gss[k] = 20*log10(abs(aod[k]/aid[k]))
  let k = k + 1
end
let g0 = gss[1]
let gs = gss[0]
if gss[2] lt gs
  let gs = gss[2]
end
let g0op = 20*log10((res[3]-res[2])/(ivi[3]-ivi[2]))
let gmop = 20*log10((res[1]-res[0])/(ivi[1]-ivi[0]))
let gpop = 20*log10((res[5]-res[4])/(ivi[5]-ivi[4]))
let gsop = gmop
if gpop lt gmop
  let gsop = gpop
end
let chk = abs(g0 - g0op)
if abs(gss[0] - gmop) gt chk
  let chk = abs(gss[0] - gmop)
end
if abs(gss[2] - gpop) gt chk
  let chk = abs(gss[2] - gpop)
end
echo "gain_db = $&g0"
echo "gain_swing_db = $&gs"
echo "gain_op_db = $&g0op"
echo "gain_swing_op_db = $&gsop"
echo "gain_check_db = $&chk"
let vicm = fig[0]
let vsdt = fig[1]
let iq = fig[2]
let rs = fig[3]
let rl = fig[4]
echo "vicm_v = $&vicm"
echo "vsd_tail_v = $&vsdt"
echo "iq_ua = $&iq"
echo "isink_tail = $&rs"
echo "iload_tail = $&rl"
.endc
.end
