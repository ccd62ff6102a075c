cmp bench: comparator decisions and times, reset, and the ctrl selects gated by P2D
* cmp strobed and reset through ctrl, as in the modulator: a bench clock CLK stands for P1 (512 kHz,
* 50 %, 1 ns edges); ctrl gates it into STB (the comparator's strobe) and passes RSTN on as RSTB
* only while P2 is high (review C2). Inputs at CM = VDD/2.
* Cycle 0: RSTN low, +200 mV differential: STB must not pulse and Q must stay 0. RSTN rises at
* CLK's fall (the benches' release, review R4); ctrl releases RSTB when P2 rises 7 ns later.
* Cycles 1-4: +1 mV, -1 mV, +200 mV, -200 mV (INP - INN), changed in mid CLK-low.
* Bench phases: P1D high while CLK is high, delayed 3 ns; P2 high in the CLK-low half from 7 ns after
* CLK's fall to 11 ns before its rise, P2D from 10 ns after to 8 ns before (P2B the complement);
* ctrl's outputs carry the real loads of the modulator (ip/ctrl.spice header).
* Figures:
*   errors: wrong decisions (Q sampled 20 ns before each next CLK rise; a decision with no Q or
*     QB crossing counts too), plus 1 if Q rises above VDD/2 anywhere in the RSTN-low cycle, plus 1
*     if STB rises above 10 % VDD while reset holds (to the release), plus 1 if Q rises above
*     VDD/2 between the release and the first strobe after it (the first D after release is 0).
*   t_1mv_ns: the slower decision at +1 mV and -1 mV, from CLK's 50 % crossing to the first of Q or
*     QB crossing VDD/2. t_200mv_ns: likewise at +-200 mV.
*   ctrl_errors: DP or DN above 10 % VDD (DPB or DNB below 90 %) from 3 ns after P2D's fall
*     (the least gap before P1 rises) to P2D's next rise; DP, DN, BS not
*     equal to Q, QB, Q in mid phase 2 (each a count).
*   i_idle_ua: mean supply current of cmp and ctrl over the last 200 ns of a CLK-low half (after
*     P2D has settled).
.param vdd=1.2
.param per=1953.125n
.param t0=100n
VDD VDD 0 {vdd}
VSS VSS 0 0
VDDL VDDL 0 {vdd}
* comparator supply through its own source, to read its current
VDDC VDDC 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} {t0} 1n 1n {per/2-1n} {per})
VP1D P1D 0 PULSE(0 {vdd} {t0+3n} 1n 1n {per/2-1n} {per})
VP2D P2D 0 PULSE(0 {vdd} {t0+per/2+10n} 1n 1n {per/2-19n} {per})
* P2 is high from t = 0 (CLK low is phase 2, as in clkgen at the operating point), low from 11 ns
* before each CLK rise to 7 ns after its fall
VP2 P2 0 PULSE({vdd} 0 {t0-11n} 1n 1n {per/2+16n} {per})
VP2B P2B 0 PULSE(0 {vdd} {t0-11n} 1n 1n {per/2+16n} {per})
VRST RSTN 0 PWL(0 0 {t0+0.5*per} 0 {t0+0.5*per+1n} {vdd})
VTM TM 0 0
* differential input: changes at mid CLK-low before each cycle
VDIF VD 0 PWL(0 0.2 {t0+0.75*per} 0.2 {t0+0.75*per+1n} 0.001 {t0+1.75*per} 0.001 {t0+1.75*per+1n} -0.001
+ {t0+2.75*per} -0.001 {t0+2.75*per+1n} 0.2 {t0+3.75*per} 0.2 {t0+3.75*per+1n} -0.2)
* INP = VDD/2 + VD/2, INN = VDD/2 - VD/2, by a bench-side controlled source pair
VCM CM 0 {vdd/2}
EINP INP CM VD 0 0.5
EINN INN CM VD 0 -0.5
XCMP VDDC VSS INP INN STB RSTB Q QB cmp
XCTL VDDL VSS Q QB CLK P1D P2 P2B P2D TM RSTN DP DPB DN DNB SH SHB TMI TMIB RST RSTB BS STB ctrl
* the real loads of ctrl's outputs in the modulator (ip/ctrl.spice header), with some margin
CDP DP 0 40f
CDPB DPB 0 40f
CDN DN 0 40f
CDNB DNB 0 40f
CSH SH 0 50f
CSHB SHB 0 50f
CTMI TMI 0 150f
CTMIB TMIB 0 150f
CRST RST 0 60f
CRSTB RSTB 0 60f
CBS BS 0 1p

.control
save v(vdd) v(clk) v(p2d) v(q) v(qb) v(dp) v(dpb) v(dn) v(dnb) v(bs) v(stb) i(vddc) i(vddl)
* 5 cycles: reset cycle and four decisions
tran 20p 9865.625n 0 0.5n
let vd = v(vdd)[0]
let lo = 0.1*vd
let hi = 0.9*vd
let mid = 0.5*vd
let per = 1953.125e-9
let t0 = 100e-9
let err = 0
let cerr = 0
* ---- reset cycle: Q stays low
meas tran qmax max v(q) from=0 to=$&per
if qmax > mid
  let err = err + 1
end
* ---- no strobe while reset holds (review C2): STB low up to the release at CLK's fall
let trel = t0 + per/2
meas tran stbmax max v(stb) from=0 to=$&trel
if stbmax > lo
  let err = err + 1
end
* ---- the first D after release is 0: Q low from the release to the first strobe after it
let tfs = t0 + per
meas tran qrel max v(q) from=$&trel to=$&tfs
if qrel > mid
  let err = err + 1
end
* ---- decisions: expected Q per cycle
let qexp = vector(5)
let qexp[1] = 1
let qexp[2] = 0
let qexp[3] = 1
let qexp[4] = 0
let t1m = 0
let t200 = 0
let k = 1
while k < 5
  let tr = t0 + k*per
  let tc = tr + 0.5e-9
  let ts = tr + per - 20e-9
  meas tran qs find v(q) at=$&ts
  let qb1 = 0
  if qs > mid
    let qb1 = 1
  end
  if qb1 <> qexp[k]
    let err = err + 1
  end
  * decision time: first of Q or QB through VDD/2 after the clock edge
  let ta = 1
  let tb = 1
  meas tran ta when v(q)=$&mid cross=1 td=$&tr
  meas tran tb when v(qb)=$&mid cross=1 td=$&tr
  let td = ta
  if tb < ta
    let td = tb
  end
  let dt = td - tc
  if dt > 100e-9
    let err = err + 1
  end
  if k < 3
    if dt > t1m
      let t1m = dt
    end
  else
    if dt > t200
      let t200 = dt
    end
  end
  * ---- ctrl: selects low while P2D is low (from CLK's rise minus 3 ns, the least gap, to P2D's rise)
  let wa = tr - 3e-9
  let wb = tr + per/2 + 10e-9
  meas tran dpmax max v(dp) from=$&wa to=$&wb
  meas tran dnmax max v(dn) from=$&wa to=$&wb
  meas tran dpbmin min v(dpb) from=$&wa to=$&wb
  meas tran dnbmin min v(dnb) from=$&wa to=$&wb
  if dpmax > lo
    let cerr = cerr + 1
  end
  if dnmax > lo
    let cerr = cerr + 1
  end
  if dpbmin < hi
    let cerr = cerr + 1
  end
  if dnbmin < hi
    let cerr = cerr + 1
  end
  * ---- ctrl: in mid phase 2 DP = Q, DN = NOT Q, BS = Q
  let tm = tr + 0.75*per
  meas tran dpm find v(dp) at=$&tm
  meas tran dnm find v(dn) at=$&tm
  meas tran bsm find v(bs) at=$&tm
  if (dpm > mid) <> (qexp[k] > 0.5)
    let cerr = cerr + 1
  end
  if (dnm > mid) = (qexp[k] > 0.5)
    let cerr = cerr + 1
  end
  if (bsm > mid) <> (qexp[k] > 0.5)
    let cerr = cerr + 1
  end
  let k = k + 1
end
* ---- idle current: end of cycle 4's CLK-low half, P2D high and settled
let ia = t0 + 4*per - 210e-9
let ib = t0 + 4*per - 10e-9
meas tran icmp avg i(vddc) from=$&ia to=$&ib
meas tran ictl avg i(vddl) from=$&ia to=$&ib
let errors = err
let ctrl_errors = cerr
let t_1mv_ns = t1m*1e9
let t_200mv_ns = t200*1e9
let i_idle_ua = -(icmp + ictl)*1e6
echo "errors = $&errors"
echo "t_1mv_ns = $&t_1mv_ns"
echo "t_200mv_ns = $&t_200mv_ns"
echo "ctrl_errors = $&ctrl_errors"
echo "i_idle_ua = $&i_idle_ua"
.endc
.end
