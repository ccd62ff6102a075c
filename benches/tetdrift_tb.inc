* tetdrift_tb.inc: the bench harness that the whole-modulator decks (mod_dc, testmode, cm_release,
* dac_order) include. It loads the levels above the leaf cells, places the modulator with the
* architecture's bench levels, runs the clock from t = 0, holds RSTN low for eight clocked cycles
* and releases it on CLK's fall (review R4).
* Parameters (the deck sets them before including this file; signoff's later .param lines win):
*   vdd, vin (differential input, V), vcm (the VTST level, V), tm (0 or 1), ncyc (cycles after
*   release). Parameters that follow the corner or a row (vdd, vcm) are used only in element lines.
* Timing: T = 1/512 kHz. CLK rises at T/2 and falls at each whole T; phase 1 is CLK high.
* RSTN rises at t_rel = 9 T (a CLK fall); cycle n after release is [t_rel + (n-1) T, t_rel + n T),
* its bit is decided at the P1 that follows CLK's rise at t_rel + (n - 1/2) T and is read at
* t_rel + n T - 2 ns, just before CLK's fall, where BS is stable (pin table).
.include ../ip/integ1.spice
.include ../ip/integ2.spice
.include ../ip/tetdrift.spice
.param tclk={1/512k} trel={9/512k} tstop={(9+ncyc)/512k+10n}
* Transient settings of every whole-modulator deck (docs/notes/transient-cost.md): one place, so that
* the decks agree and a reference run can override them with later .option and .param lines (the
* last one wins): scripts/rundeck.py --reference runs signoff's reltol 1e-4 with a 20 ns limit.
* First attempt: signoff's own settings (gear, reltol 1e-4, trtol 7) with a 20 ns step limit, about
* 4,000 iterations a cycle. Looser settings are cheaper when they run through (reltol 3e-4 with a
* 50 ns limit: about 3,000) but stopped far more often: in 3 of 11 cm_release runs of 17 cycles on
* the drawn cells, and in the first mod_dc run of the accuracy check, so a first attempt there costs
* more on average than this one. benches/runmod.inc runs again when an attempt stops.
.option reltol=1e-4 trtol=7
.param tmax=20n
* tstop as a vector for the control blocks (benches/runmod.inc)
.csparam tstopv={tstop}
VDD vdd 0 {vdd}
VREFP vrefp 0 1.0
VREFN vrefn 0 0
VCMI vcmi 0 0.2
VOCM vocm 0 {vdd/2}
VINP inp 0 {vdd/2 + vin/2}
VINN inn 0 {vdd/2 - vin/2}
VTST vtst 0 {vcm}
VTM tm 0 {tm*vdd}
VCLK clk 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
VRST rstn 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
XDUT vdd 0 inp inn vtst tm vrefp vrefn vcmi vocm clk rstn bs tetdrift
CBS bs 0 1p
* Capacitor-only nodes start where reset puts them (review R4): OTA inputs and summing nodes at
* VCMI, outputs at VOCM, Cr bottoms at the references' mid-level.
.ic v(xdut.xi1.gp)=0.2 v(xdut.xi1.gn)=0.2 v(xdut.xi2.gp)=0.2 v(xdut.xi2.gn)=0.2
+ v(xdut.xi1.sp)=0.2 v(xdut.xi1.sn)=0.2 v(xdut.xi2.sp)=0.2 v(xdut.xi2.sn)=0.2
+ v(xdut.x1p)={vdd/2} v(xdut.x1n)={vdd/2} v(xdut.x2p)={vdd/2} v(xdut.x2n)={vdd/2}
+ v(xdut.xi1.crpb)=0.5 v(xdut.xi1.crnb)=0.5 v(xdut.xi2.crpb)=0.5 v(xdut.xi2.crnb)=0.5
