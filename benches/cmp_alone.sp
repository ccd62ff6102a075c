cmp_alone bench: the comparator alone, ideal strobe and reset (signoff/cmp.toml)
* The `cmp` cell strobed directly by a bench CLK (512 kHz, 50 %, 1 ns edges, phase 1 = CLK high)
* and reset by a bench RSTN, inputs at CM = VDD/2 from ideal sources: no ctrl, so every cell of
* the deck is the drawn one (signoff/cmp.toml runs drc, lvs and pex on it). The modulator's
* rows (benches/cmp.sp, through ctrl) stay in signoff/tetdrift.toml.
* Cycle 0: RSTN low, +200 mV: Q must stay 0. RSTN rises at mid CLK-low of cycle 0.
* Cycles 1-4: +1 mV, -1 mV, +200 mV, -200 mV (INP - INN), changed in mid CLK-low.
* Figures:
*   errors: wrong decisions (Q sampled 20 ns before each next CLK rise; a decision with no Q or
*     QB crossing within 100 ns counts too), plus 1 if Q rises above VDD/2 while RSTN is low.
*   t_1mv_ns: the slower decision at +1 mV and -1 mV, from CLK's 50 % crossing to the first of Q
*     or QB crossing VDD/2; t_200mv_ns likewise at +-200 mV.
* Breakpoints 3 ns and 2 ns before each CLK rise from a source that drives only a resistor, as in
* benches/cmp_offset.sp (docs/notes/cmp-offset-bench.md), so the run comes into each strobe in
* short steps.
.param vdd=1.2
.param per=1953.125n
.param t0=100n
VDD VDD 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} {t0} 1n 1n {per/2-1n} {per})
VRST RSTN 0 PWL(0 0 {t0+0.75*per} 0 {t0+0.75*per+1n} {vdd})
VDIF VD 0 PWL(0 0.2 {t0+0.75*per} 0.2 {t0+0.75*per+1n} 0.001 {t0+1.75*per} 0.001 {t0+1.75*per+1n} -0.001
+ {t0+2.75*per} -0.001 {t0+2.75*per+1n} 0.2 {t0+3.75*per} 0.2 {t0+3.75*per+1n} -0.2)
VCM CM 0 {vdd/2}
EINP INP CM VD 0 0.5
EINN INN CM VD 0 -0.5
XCMP VDD 0 INP INN CLK RSTN Q QB cmp
* the SR latch's outputs into about ctrl's input gates
CQ Q 0 5f
CQB QB 0 5f
VPRE PRE 0 PULSE(0 1 {t0-3n} 1n 1n {per/2} {per})
RPRE PRE 0 1meg
.control
save v(vdd) v(q) v(qb)
tran 20p 9865.625n 0 0.5n
let vd = v(vdd)[0]
let mid = 0.5*vd
let per = 1953.125e-9
let t0 = 100e-9
let err = 0
* reset cycle: Q stays low while RSTN is low
let trel = t0 + 0.75*per
meas tran qmax max v(q) from=0 to=$&trel
if qmax > mid
  let err = err + 1
end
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
  let k = k + 1
end
let errors = err
let t_1mv_ns = t1m*1e9
let t_200mv_ns = t200*1e9
echo "errors = $&errors"
echo "t_1mv_ns = $&t_1mv_ns"
echo "t_200mv_ns = $&t_200mv_ns"
.endc
.end
