* integ1_tb.inc: the harness of the short first-integrator benches (integ1_offset, and the
* noise-referral check that benches/referral.py builds). It holds everything but the integrator's
* own instance line, which each deck writes (XI1, ports as ip/integ1.spice), so that a deck can
* place ip/integ1.spice itself or a run-time copy of it.
* Ideal phases, bench-side pulse sources with the architecture's timing: T = 1/512 kHz, phase 1
* first in each cycle. Per cycle, from its start tc:
*   P1  rises at tc,         falls at tc + T/2 - tadv - tgap   (top plates first)
*   P1D rises at tc + tadv,  falls at tc + T/2 - tgap          (bottom plates tadv later)
*   P2  rises at tc + T/2,   falls at tc + T - tadv - tgap
*   P2D rises at tc + T/2 + tadv, falls at tc + T - tgap
* with 0.5 ns edges (ramp start to end): tgap = 5 ns from a PD's fall to the other P's rise
* (architecture 3-20 ns; clkgen gives 6.3-7.4 ns) and tadv = 2.5 ns from P's fall to PD's
* (architecture: at least 1 ns spare between P at 10 % and PD at 90 %; clkgen gives 2.6-3.1 ns).
* The complements are the same edges inverted.
* DAC held: DP = DN = 0 and SH = 1 in both phases, so the Cr bottoms stay shorted and Cr carries
* no reference charge; only its top plate switches with SP/SN.
* Reset: RST high from t = 0, released in the gap before phase 2 of cycle nrst (at
* tc + T/2 - tgap/2): that phase 2 is the first integration. The value held at the end of phase 1
* of cycle nrst + m (read 1 ns before P1 starts to fall) is x1 after m integrations.
* OTA1 takes IB1 from the bias cell; IB2 goes to a pMOS diode (a separate output device of the bias
* cell on the same gate, so it does not set IB1).
* Parameters (the deck sets them before including this file; signoff's later .param lines win):
*   vdd, vcm (AP = AN, V), nrst (cycles in reset), ncyc (cycles after release).
.param tclk={1/512k} tedge=0.5n tgap=5n tadv=2.5n t0=10n
.param trel={t0 + nrst*tclk + tclk/2 - tgap/2}
.param tstop={t0 + (nrst + ncyc)*tclk}
VDD vdd 0 {vdd}
VREFP vrefp 0 1.0
VREFN vrefn 0 0
VCMI vcmi 0 0.2
VOCM vocm 0 {vdd/2}
VAP ap 0 {vcm}
VAN an 0 {vcm}
* phases (PULSE: v1 v2 delay rise fall width period; width counts from the end of the rise)
VP1   p1   0 pulse(0 {vdd} {t0}                 {tedge} {tedge} {tclk/2-tadv-tgap-tedge} {tclk})
VP1B  p1b  0 pulse({vdd} 0 {t0}                 {tedge} {tedge} {tclk/2-tadv-tgap-tedge} {tclk})
VP1D  p1d  0 pulse(0 {vdd} {t0+tadv}            {tedge} {tedge} {tclk/2-tadv-tgap-tedge} {tclk})
VP1DB p1db 0 pulse({vdd} 0 {t0+tadv}            {tedge} {tedge} {tclk/2-tadv-tgap-tedge} {tclk})
VP2   p2   0 pulse(0 {vdd} {t0+tclk/2}          {tedge} {tedge} {tclk/2-tadv-tgap-tedge} {tclk})
VP2B  p2b  0 pulse({vdd} 0 {t0+tclk/2}          {tedge} {tedge} {tclk/2-tadv-tgap-tedge} {tclk})
VP2D  p2d  0 pulse(0 {vdd} {t0+tclk/2+tadv}     {tedge} {tedge} {tclk/2-tadv-tgap-tedge} {tclk})
VP2DB p2db 0 pulse({vdd} 0 {t0+tclk/2+tadv}     {tedge} {tedge} {tclk/2-tadv-tgap-tedge} {tclk})
* DAC selects off, Cr short on
VDP  dp  0 0
VDPB dpb 0 {vdd}
VDN  dn  0 0
VDNB dnb 0 {vdd}
VSH  sh  0 {vdd}
VSHB shb 0 0
* reset
VRST  rst  0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
VRSTB rstb 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})
* bias
XB vdd 0 ib1 ib2 bias
XL2 ib2 ib2 vdd vdd sg13_lv_pmos w=5u l=1u ng=1 m=1
* Capacitor-only nodes start where reset and phase 1 put them: OTA inputs and summing nodes at
* VCMI, outputs at VOCM, Cr bottoms at mid-reference, Cs bottoms at the input (vcm), cmfb1's
* refresh caps at VOCM (bottoms BP, BN) and about VBCM (tops TP, TN: VBCM is 0.30-0.32 V at tt,
* ss_cold and ff_hot). At t = 0 every phase is low, so the Cs bottoms and the refresh caps hang on
* open switches only: without their .ic the transient's operating point failed Newton, gmin and
* source stepping at ss_cold and came from ngspice's transient fallback, which did not hold the
* .ic values (SP at 0.30 V, not 0.2; the Cr bottoms at 0.35 V, not 0.5); docs/notes/op-fallback.md.
.ic v(xi1.gp)=0.2 v(xi1.gn)=0.2 v(xi1.sp)=0.2 v(xi1.sn)=0.2
+ v(x1p)={vdd/2} v(x1n)={vdd/2} v(xi1.crpb)=0.5 v(xi1.crnb)=0.5
+ v(xi1.cspb)={vcm} v(xi1.csnb)={vcm}
+ v(xi1.xcmfb.bp)={vdd/2} v(xi1.xcmfb.bn)={vdd/2} v(xi1.xcmfb.tp)=0.3 v(xi1.xcmfb.tn)=0.3
