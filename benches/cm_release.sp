* cm_release: the whole modulator through reset and eight cycles after release (review R4). Both
* OTAs' output common mode, read at the end of each phase from release to cycle 8, must stay within
* 30 mV of VOCM. Prints cm1_mv and cm2_mv, the largest deviation of OTA1's and OTA2's output CM.
.param vdd=1.2 vin=0.125 vcm=0.4 tm=0 ncyc=8
.include tetdrift_tb.inc
* Integration settings and the step limit tmax: benches/tetdrift_tb.inc.
.tran 5n {tstop} 0 {tmax}
.control
save vdd vocm xdut.x1p xdut.x1n xdut.x2p xdut.x2n
.endc
.include runmod.inc
.control
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2 - v(vocm)
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2 - v(vocm)
let e1 = 0
let e2 = 0
* Sixteen phase ends: just before each CLK edge from release (9 T) to the end of cycle 8.
let k = 0
while k le 16
  let tk = (9 + k/2)/512k - 2n
  meas tran a1 find cm1 at=$&tk
  meas tran a2 find cm2 at=$&tk
  let e1 = max(e1, abs(a1))
  let e2 = max(e2, abs(a2))
  let k = k + 1
end
let cm1_mv = e1*1e3
let cm2_mv = e2*1e3
echo "cm1_mv = $&cm1_mv"
echo "cm2_mv = $&cm2_mv"
.endc
.end
