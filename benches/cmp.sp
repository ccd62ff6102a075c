cmp bench: comparator decisions and times, reset, and the ctrl selects gated by P2D
* cmp with a bench clock standing for P1 (512 kHz, 50 %, 1 ns edges); inputs at CM = VDD/2.
* Cycle 0: RSTN low, +200 mV differential: Q must stay 0. RSTN rises while CLK is low.
* Cycles 1-4: +1 mV, -1 mV, +200 mV, -200 mV (INP - INN), changed in mid CLK-low.
* ctrl is driven by Q/QB and bench P1D/P2D pulses (P2D high in the CLK-low half, falling 8 ns
* before CLK rises; P1D high while CLK is high, delayed 3 ns); its outputs carry their loads.
* Figures:
*   errors: wrong decisions (Q sampled 20 ns before each next CLK rise; a decision with no Q or
*     QB crossing counts too), plus 1 if Q rises above VDD/2 anywhere in the RSTN-low cycle.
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
VRST RSTN 0 PWL(0 0 {t0+0.75*per} 0 {t0+0.75*per+1n} {vdd})
VTM TM 0 0
* differential input: changes at mid CLK-low before each cycle
VDIF VD 0 PWL(0 0.2 {t0+0.75*per} 0.2 {t0+0.75*per+1n} 0.001 {t0+1.75*per} 0.001 {t0+1.75*per+1n} -0.001
+ {t0+2.75*per} -0.001 {t0+2.75*per+1n} 0.2 {t0+3.75*per} 0.2 {t0+3.75*per+1n} -0.2)
* INP = VDD/2 + VD/2, INN = VDD/2 - VD/2, by a bench-side controlled source pair
VCM CM 0 {vdd/2}
EINP INP CM VD 0 0.5
EINN INN CM VD 0 -0.5
XCMP VDDC VSS INP INN CLK RSTN Q QB cmp
XCTL VDDL VSS Q QB P1D P2D TM RSTN DP DPB DN DNB SH SHB TMI TMIB RST RSTB BS ctrl
CDP DP 0 0.2p
CDPB DPB 0 0.2p
CDN DN 0 0.2p
CDNB DNB 0 0.2p
CSH SH 0 0.2p
CSHB SHB 0 0.2p
CTMI TMI 0 0.5p
CTMIB TMIB 0 0.5p
CRST RST 0 0.5p
CRSTB RSTB 0 0.5p
CBS BS 0 1p

.control
save v(vdd) v(clk) v(p2d) v(q) v(qb) v(dp) v(dpb) v(dn) v(dnb) v(bs) i(vddc) i(vddl)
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
