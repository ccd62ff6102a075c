* ota1_meas.inc: the measurements of OTA1's DC benches on the loops of benches/ota1_loop.inc. What
* it prints: benches/ota1_dc.sp (all but the device currents, which ota1_dc.sp reads by the
* schematic's device names).
.control
set noaskquit
let res = vector(6)
let ivi = vector(6)
let gss = vector(3)
let fig = vector(3)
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
echo "vicm_v = $&vicm"
echo "vsd_tail_v = $&vsdt"
echo "iq_ua = $&iq"
.endc
