clk bench: clkgen gaps, P-to-PD advance, edges and complement skew into the real tg loads
* clkgen alone, fed from {vdd}; CLK 512 kHz, 50 %, 1 ns edges from a bench pulse; each output
* loaded with its real tg gate load in the modulator plus about half again for wiring (review C7;
* gate loads in ip/clkgen.spice's header): P1, P2 80 fF; P1B, P2B 150 fF; P1D, P2D 170 fF;
* P1DB, P2DB 330 fF. 4 clock cycles.
* Figures (ns), over cycles 2-4, both phases and the complements mirrored:
*   gap_min_ns, gap_max_ns: P1D falling through 10 % VDD to P2 rising through 10 % VDD, and P2D to P1;
*     mirrored, P1DB rising through 90 % to P2B falling through 90 %, and P2DB to P1B.
*   adv_min_ns: P falling through 10 % VDD to PD leaving 90 % VDD (falling); mirrored, PB rising
*     through 90 % to PDB leaving 10 % (rising). Both phases.
*   edge_max_ns: the slowest 10-90 % edge of any of the eight outputs, rising or falling.
*   skew_max_ns: the largest difference of 50 % crossings within a pair (P, PB) or (PD, PDB).
*   meas_fail: count of measurements that found no crossing (any one makes every figure fail).
.param vdd=1.2
.param per=1953.125n
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 100n 1n 1n {per/2-1n} {per})
XDUT VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clkgen
CL1 P1 0 80f
CL2 P1B 0 150f
CL3 P1D 0 170f
CL4 P1DB 0 330f
CL5 P2 0 80f
CL6 P2B 0 150f
CL7 P2D 0 170f
CL8 P2DB 0 330f

.control
save v(vdd) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db)
* 4 cycles after the 100 ns start: fixed end, fixed maximum step
tran 20p 7912.5n 0 0.5n
let vd = v(vdd)[0]
let lo = 0.1*vd
let hi = 0.9*vd
let mid = 0.5*vd
let per = 1953.125e-9
let gmin = 1
let gmax = -1
let amin = 1
let emax = -1
let smax = -1
let nfail = 0
let k = 1
while k < 4
  let tr = 100e-9 + k*per
  let tf = tr + per/2
  * ---- gap P1D -> P2 (CLK falls at tf), and mirrored P1DB -> P2B
  let ta = 1e3
  let tb = -1e3
  meas tran ta when v(p1d)=$&lo fall=1 td=$&tf
  meas tran tb when v(p2)=$&lo rise=1 td=$&tf
  if ta > 1
    let nfail = nfail + 1
  end
  if tb < 0
    let nfail = nfail + 1
  end
  let g = tb - ta
  if g < gmin
    let gmin = g
  end
  if g > gmax
    let gmax = g
  end
  let ta = 1e3
  let tb = -1e3
  meas tran ta when v(p1db)=$&hi rise=1 td=$&tf
  meas tran tb when v(p2b)=$&hi fall=1 td=$&tf
  if ta > 1
    let nfail = nfail + 1
  end
  if tb < 0
    let nfail = nfail + 1
  end
  let g = tb - ta
  if g < gmin
    let gmin = g
  end
  if g > gmax
    let gmax = g
  end
  * ---- gap P2D -> P1 (CLK rises at tr), and mirrored P2DB -> P1B
  let ta = 1e3
  let tb = -1e3
  meas tran ta when v(p2d)=$&lo fall=1 td=$&tr
  meas tran tb when v(p1)=$&lo rise=1 td=$&tr
  if ta > 1
    let nfail = nfail + 1
  end
  if tb < 0
    let nfail = nfail + 1
  end
  let g = tb - ta
  if g < gmin
    let gmin = g
  end
  if g > gmax
    let gmax = g
  end
  let ta = 1e3
  let tb = -1e3
  meas tran ta when v(p2db)=$&hi rise=1 td=$&tr
  meas tran tb when v(p1b)=$&hi fall=1 td=$&tr
  if ta > 1
    let nfail = nfail + 1
  end
  if tb < 0
    let nfail = nfail + 1
  end
  let g = tb - ta
  if g < gmin
    let gmin = g
  end
  if g > gmax
    let gmax = g
  end
  * ---- advance, phase 1 (falls after tf): P1 below 10 % before P1D leaves 90 %; mirrored
  let ta = 1e3
  let tb = -1e3
  meas tran ta when v(p1)=$&lo fall=1 td=$&tf
  meas tran tb when v(p1d)=$&hi fall=1 td=$&tf
  if ta > 1
    let nfail = nfail + 1
  end
  if tb < 0
    let nfail = nfail + 1
  end
  let g = tb - ta
  if g < amin
    let amin = g
  end
  let ta = 1e3
  let tb = -1e3
  meas tran ta when v(p1b)=$&hi rise=1 td=$&tf
  meas tran tb when v(p1db)=$&lo rise=1 td=$&tf
  if ta > 1
    let nfail = nfail + 1
  end
  if tb < 0
    let nfail = nfail + 1
  end
  let g = tb - ta
  if g < amin
    let amin = g
  end
  * ---- advance, phase 2 (falls after tr)
  let ta = 1e3
  let tb = -1e3
  meas tran ta when v(p2)=$&lo fall=1 td=$&tr
  meas tran tb when v(p2d)=$&hi fall=1 td=$&tr
  if ta > 1
    let nfail = nfail + 1
  end
  if tb < 0
    let nfail = nfail + 1
  end
  let g = tb - ta
  if g < amin
    let amin = g
  end
  let ta = 1e3
  let tb = -1e3
  meas tran ta when v(p2b)=$&hi rise=1 td=$&tr
  meas tran tb when v(p2db)=$&lo rise=1 td=$&tr
  if ta > 1
    let nfail = nfail + 1
  end
  if tb < 0
    let nfail = nfail + 1
  end
  let g = tb - ta
  if g < amin
    let amin = g
  end
  * ---- edges: each output has one rising and one falling edge in [tr, tr + per)
  foreach sig p1 p1b p1d p1db p2 p2b p2d p2db
    let ta = 1e3
    let tb = -1e3
    meas tran ta when v($sig)=$&lo rise=1 td=$&tr
    meas tran tb when v($sig)=$&hi rise=1 td=$&tr
    if ta > 1
      let nfail = nfail + 1
    end
    if tb < 0
      let nfail = nfail + 1
    end
    let g = tb - ta
    if g > emax
      let emax = g
    end
    let ta = 1e3
    let tb = -1e3
    meas tran ta when v($sig)=$&hi fall=1 td=$&tr
    meas tran tb when v($sig)=$&lo fall=1 td=$&tr
    if ta > 1
      let nfail = nfail + 1
    end
    if tb < 0
      let nfail = nfail + 1
    end
    let g = tb - ta
    if g > emax
      let emax = g
    end
  end
  * ---- complement skew at 50 %, both edges of each pair in [tr, tr + per)
  foreach pr p1 p1d p2 p2d
    set prb = {$pr}b
    let ta = 1e3
    let tb = -1e3
    meas tran ta when v($pr)=$&mid cross=1 td=$&tr
    meas tran tb when v($prb)=$&mid cross=1 td=$&tr
    let g = abs(tb - ta)
    if g > smax
      let smax = g
    end
    let ta = 1e3
    let tb = -1e3
    meas tran ta when v($pr)=$&mid cross=2 td=$&tr
    meas tran tb when v($prb)=$&mid cross=2 td=$&tr
    let g = abs(tb - ta)
    if g > smax
      let smax = g
    end
  end
  let k = k + 1
end
if nfail > 0
  let gmin = -1
  let gmax = 1
  let amin = -1
  let emax = 1
  let smax = 1
end
let gap_min_ns = gmin*1e9
let gap_max_ns = gmax*1e9
let adv_min_ns = amin*1e9
let edge_max_ns = emax*1e9
let skew_max_ns = smax*1e9
let meas_fail = nfail
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "adv_min_ns = $&adv_min_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "meas_fail = $&meas_fail"
.endc
.end
