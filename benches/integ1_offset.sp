* integ1_offset: the first integrator's input-referred offset in test mode (issue 6), one mismatch
* sample a run. ip/integ1.spice in benches/integ1_tb.inc: ideal phases at 512 kHz, DAC shorted
* (SH held, DP = DN = 0), both inputs at one level (vcm = 0.4 V, a VTST level; the test-mode mux in
* front of AP/AN is not in this bench), OTA1 biased by the bias cell. Switches, their charge
* injection and the OTA's offset are all in the circuit.
* Two transients of the same sample (alter keeps its mismatch):
*   run 0: AP = AN = vcm. x1 = OUTP - OUTN read at the end of phase 1 after M1 = 2 and M2 = 8
*          integrations; drift0 = its change per cycle.
*   run 1: AP - AN = +1 mV about vcm: the change per cycle grows by a1 = 2 Cs / Ci per volt, read on
*          the same cycles: the charge gain of the circuit itself (switches, parasitics, OTA gain).
* vos_uv = drift0 / a1, in uV: the input that the production tester reads as the integrator's
* offset (the drift per cycle times Ci / (2 Cs), with Ci / (2 Cs) measured, not typed in).
* Also printed: drift_uv (x1 change per cycle in run 0, uV), a1 (x1 per cycle per volt of input;
* 0.25 for Cs = 2 pF, Ci = 16 pF), x1_rel_mv (x1 at M1 in run 0, mV: what reset and release left).
.param vdd=1.2 vcm=0.4 nrst=4 ncyc=9
.include ../ip/integ1.spice
.include integ1_tb.inc
XI1 vdd 0 ap an vrefp vrefn vcmi vocm p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb sh shb rst rstb
+ ib1 x1p x1n integ1
.control
save x1p x1n p1 vdd ap an
let dvin = 1e-3
let slope = vector(2)
let x1rel = 0
let k = 0
while k lt 2
  if k eq 1
    let vap = v(ap)[0] + dvin/2
    let van = v(an)[0] - dvin/2
    alter vap dc=$&vap
    alter van dc=$&van
  end
  * nrst + ncyc cycles (4 + 9) plus 50 ns; signoff's integration settings with a 20 ns step limit
  tran 5n 25.45u 0 20n
  let vh = v(vdd)[0] / 2
  let x1d = v(x1p) - v(x1n)
  * x1 after M1 = 2 and M2 = 8 integrations: 1 ns before P1 falls in cycles nrst + 2 and nrst + 8
  * (P1's fall number is the cycle's index plus one)
  meas tran tfa when v(p1)=$&vh fall=7
  meas tran tfb when v(p1)=$&vh fall=13
  let ta = tfa - 1n
  let tb = tfb - 1n
  meas tran xa find x1d at=$&ta
  meas tran xb find x1d at=$&tb
  let slope[k] = (xb - xa) / 6
  if k eq 0
    let x1rel = xa
  end
  let k = k + 1
end
let a1 = (slope[1] - slope[0]) / dvin
let drift_uv = slope[0] * 1e6
let vos_uv = slope[0] / a1 * 1e6
let x1_rel_mv = x1rel * 1e3
echo "drift_uv = $&drift_uv"
echo "a1 = $&a1"
echo "x1_rel_mv = $&x1_rel_mv"
echo "vos_uv = $&vos_uv"
.endc
.end
