* ota1_settle: OTA1's settling and slew in its phase-2 network, transient (review C4)
* The first integrator itself (ip/integ1.spice: OTA1, cmfb1, caps1 and every switch of the noise
* bench's phase-2 network, with phase 1 and reset), OTA1 fed by the bias cell at the corner and
* temperature of the run (review R3). Ideal phases from bench-side pulse sources with the
* architecture's timing, as in benches/integ1_tb.inc: T = 1/512 kHz, phase 1 first in each cycle,
* P falls tadv = 2.5 ns before PD, tgap = 5 ns from a PD's fall to the other P's rise, 0.5 ns edges.
* The step: the input is held at minus full scale (AP - AN = -0.5 V about VDD/2) and the DAC at
* D = 1 (DP = P2D: Cr+ on VREFP, Cr- on VREFN), so in phase 2 the input's charge and the DAC's
* both push the same way: x1 moves by a1 (u - y) = -1 FS unit, -0.25 V of differential output,
* the largest step a cycle can take, with the pair fully steered (review C4: the DAC's charge alone
* steers it). Reset (RST high) holds for two cycles and is released in the gap before phase 2 of
* cycle 2; cycle 3's phase 1 samples the input and its phase 2 is the measured step (the
* integrator's first step after release, from outputs at VOCM).
* Figures:
*   settle_err : |Vod(t2 + 400 ns) - Vod(end)| / |Vod(end) - Vod(t2)|, t2 the rise of P2 in cycle 3,
*                end the last point before P2 falls (t2 + 969 ns); Vod = OUTP - OUTN. The
*                architecture asks 1e-4 at ss_cold. (Tight integration settings below, so that
*                a 25 uV error of a 0.25 V step is resolved.)
*   slew_vus   : the largest |dVod/dt| in that phase 2, V/us (differential output).
*   step_v     : Vod(end) - Vod(t2), V (about -0.25).
*   t_1e3_ns   : time from t2 until |Vod - Vod(end)| stays below 1e-3 of the step, ns.
*   isink_tail : one folding sink's current over the tail's at the operating point (reset held:
*                CMC at VBCM, outputs at VOCM), review C4 (at least 1.2).
*   cm_err_mv  : output common mode at the end of that phase 2 against VOCM, mV.
.param vdd=1.2
.param tclk={1/512k} tedge=0.5n tgap=5n tadv=2.5n t0=10n
.param tst={t0 + 2*tclk + tclk/2}
.param trel={tst - tgap/2}
.param tstop={t0 + 3*tclk + 5n}
.include ../ip/integ1.spice
.option reltol=1e-5 vntol=1e-8 abstol=1e-14
VDD vdd 0 {vdd}
VREFP vrefp 0 1.0
VREFN vrefn 0 0
VCMI vcmi 0 0.2
VOCM vocm 0 {vdd/2}
* input at -FS: AP - AN = -0.5 V about VDD/2
VAP ap 0 {vdd/2 - 0.25}
VAN an 0 {vdd/2 + 0.25}
* phases (PULSE: v1 v2 delay rise fall width period)
VP1 p1 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tclk/2-tadv-tgap-tedge} {tclk})
VP1B p1b 0 pulse({vdd} 0 {t0} {tedge} {tedge} {tclk/2-tadv-tgap-tedge} {tclk})
VP1D p1d 0 pulse(0 {vdd} {t0+tadv} {tedge} {tedge} {tclk/2-tadv-tgap-tedge} {tclk})
VP1DB p1db 0 pulse({vdd} 0 {t0+tadv} {tedge} {tedge} {tclk/2-tadv-tgap-tedge} {tclk})
VP2 p2 0 pulse(0 {vdd} {t0+tclk/2} {tedge} {tedge} {tclk/2-tadv-tgap-tedge} {tclk})
VP2B p2b 0 pulse({vdd} 0 {t0+tclk/2} {tedge} {tedge} {tclk/2-tadv-tgap-tedge} {tclk})
VP2D p2d 0 pulse(0 {vdd} {t0+tclk/2+tadv} {tedge} {tedge} {tclk/2-tadv-tgap-tedge} {tclk})
VP2DB p2db 0 pulse({vdd} 0 {t0+tclk/2+tadv} {tedge} {tedge} {tclk/2-tadv-tgap-tedge} {tclk})
* D = 1: DP follows P2D, DN stays low; the Cr short (SH) follows P1D
EDP dp 0 p2d 0 1
EDPB dpb 0 p2db 0 1
VDN dn 0 0
VDNB dnb 0 {vdd}
ESH sh 0 p1d 0 1
ESHB shb 0 p1db 0 1
* reset held from t = 0, released in the gap before the step's phase 2
VRST rst 0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
VRSTB rstb 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})
XB vdd 0 ib1 ib2 bias
* IB2 conducts into a bench-side pMOS diode (OTA2 is not in this bench).
XD2 ib2 ib2 vdd vdd sg13_lv_pmos w=45u l=10u ng=5
XI1 vdd 0 ap an vrefp vrefn vcmi vocm p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb sh shb
+ rst rstb ib1 outp outn integ1
* Capacitor-only nodes start where reset and phase 1 put them (as in benches/integ1_tb.inc): at
* t = 0 every phase is low, so SP, SN, the Cs and Cr bottoms and cmfb1's refresh caps (bottoms BP,
* BN at VOCM; tops TP, TN about VBCM, 0.30-0.32 V at tt, ss_cold and ff_hot) hang on open switches
* only. The transient's operating point holds these values; a separate op does not (it ignores
* .ic), and failed Newton, gmin and source stepping at tt and ss_cold, so isink_tail is read from
* the transient's first point, the same operating point (docs/notes/op-fallback.md).
.ic v(xi1.gp)=0.2 v(xi1.gn)=0.2 v(xi1.sp)=0.2 v(xi1.sn)=0.2 v(outp)={vdd/2} v(outn)={vdd/2}
+ v(xi1.crpb)=0.5 v(xi1.crnb)=0.5 v(xi1.cspb)={vdd/2 - 0.25} v(xi1.csnb)={vdd/2 + 0.25}
+ v(xi1.xcmfb.bp)={vdd/2} v(xi1.xcmfb.bn)={vdd/2} v(xi1.xcmfb.tp)=0.3 v(xi1.xcmfb.tn)=0.3
.control
save outp outn vocm @n.xi1.xota.xm3.nsg13_lv_nmos[ids] @n.xi1.xota.xmt.nsg13_lv_pmos[ids]
* times (control lines take numbers): tst = t0 + 2.5 T = 4892.8125 ns, tstop = t0 + 3 T + 5 ns
* = 5874.375 ns, te = tst + T/2 - tadv - tgap - 1 ns = 5860.875 ns
tran 0.2n 5874.375n 0 1n
* isink_tail at the operating point (t = 0: reset held)
let rs = @n.xi1.xota.xm3.nsg13_lv_nmos[ids][0] / @n.xi1.xota.xmt.nsg13_lv_pmos[ids][0]
let vod = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2 - v(vocm)
let t2 = 4892.8125e-9
let t4 = t2 + 400e-9
let te = 5860.875e-9
meas tran v2 find vod at=$&t2
meas tran v4 find vod at=$&t4
meas tran ve find vod at=$&te
meas tran cme find vcm at=$&te
let step_v = ve - v2
let settle_err = abs(v4 - ve) / abs(step_v)
let dv = abs(deriv(vod))
meas tran sl max dv from=$&t2 to=$&te
let slew_vus = sl / 1e6
let er = abs(vod - ve) / abs(step_v)
let lim = 1e-3
meas tran t13 when er=lim fall=last from=$&t2 to=$&te
let t_1e3_ns = (t13 - t2) * 1e9
let cm_err_mv = cme * 1e3
echo "settle_err = $&settle_err"
echo "slew_vus = $&slew_vus"
echo "step_v = $&step_v"
echo "t_1e3_ns = $&t_1e3_ns"
echo "isink_tail = $&rs"
echo "cm_err_mv = $&cm_err_mv"
.endc
.end
