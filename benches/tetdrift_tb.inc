* tetdrift_tb.inc: the bench harness that the whole-modulator decks (mod_dc, testmode, cm_release,
* dac_order) include. It loads the levels above the leaf cells, places the modulator with the
* architecture's bench levels, runs the clock from t = 0, holds RSTN low for eight clocked cycles
* and releases it on CLK's fall (review R4). Time is absolute: a segment that starts from a
* checkpoint at tck0 (benches/modseg.py) sees the same clock and RSTN.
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
.param tclk={1/512k} trel={9/512k}
* Transient settings of the whole-modulator decks (docs/notes/transient-cost.md): gear, signoff's
* reltol 1e-4 (the header's), and a looser truncation-error bound, trtol 40 (ngspice's default 7),
* with a 50 ns step limit: about 2,000 iterations a cycle against 3,300-3,900 at trtol 7 and 20 ns.
* Accuracy against trtol 7 with 20 ns (the reference), 297 cycles of mod_dc at tt, ss_cold and ff_hot
* and of testmode at tt: the note's table. Looser still saves more, but in 297-cycle runs trtol 200
* let the comparator's latch or the reset latch take wrong states at some edges, and trtol 100 took
* a wrong cycle at ss_cold in a segment with no pause (attempt 6; the wrong states that attempt 5
* saw at trtol 70 and reltol 3e-4 were at pauses in restarted segments, the flip that
* docs/notes/checkpoint-pause.md shows; the segments no longer pause). dac_order, whose rows time
* edges to the nanosecond and read the summing nodes' peaks, keeps trtol 7 with 20 ns
* (benches/dac_order.sp). The long decks (mod_dc,
* testmode) run in 16-cycle segments through benches/modseg.py, which runs a segment again at
* trtol 7 where one stops or takes a wrong cycle; the short ones (cm_release, dac_order) run again
* from the start (benches/runmod.inc).
.option reltol=1e-4 trtol=40
.param tmax=50n
* A segment of a long run starts at absolute time tck0 (0 for a whole run; benches/modseg.py sets
* it for a segment that starts from a checkpoint) and ends at tseg or at the run's end, whichever
* is first; tstop is the segment's length. The clock and RSTN below keep absolute time.
.param tck0=0 tseg=1
.param tend={(9+ncyc)/512k+10n} tstop={min(tend, tseg) - tck0}
* tstop and tck0 as vectors for the control blocks (benches/runmod.inc, benches/runseg.inc)
.csparam tstopv={tstop}
.csparam tck0v={tck0}
VDD vdd 0 {vdd}
VREFP vrefp 0 1.0
VREFN vrefn 0 0
VCMI vcmi 0 0.2
VOCM vocm 0 {vdd/2}
VINP inp 0 {vdd/2 + vin/2}
VINN inn 0 {vdd/2 - vin/2}
VTST vtst 0 {vcm}
VTM tm 0 {tm*vdd}
* CLK in absolute time: tph is where the segment starts within a clock period (0 for a whole run).
.param tph={tck0 - floor(tck0/tclk)*tclk}
VCLK clk 0 pulse(0 {vdd} {tclk/2 - tph} 1n 1n {tclk/2-1n} {tclk})
* RSTN low until trel (absolute); a segment that starts after the release holds it high.
.param rst0={tck0 > trel ? vdd : 0} trel1={max(trel - tck0, 1n)}
VRST rstn 0 pwl(0 {rst0} {trel1} {rst0} {trel1+1n} {vdd})
XDUT vdd 0 inp inn vtst tm vrefp vrefn vcmi vocm clk rstn bs tetdrift
CBS bs 0 1p
* Capacitor-only nodes start where reset puts them (review R4): OTA inputs and summing nodes at
* VCMI, outputs at VOCM, Cr bottoms at the references' mid-level. A segment that starts from a
* checkpoint includes the checkpoint's .ic lines after these (the last .ic of a node wins).
.ic v(xdut.xi1.gp)=0.2 v(xdut.xi1.gn)=0.2 v(xdut.xi2.gp)=0.2 v(xdut.xi2.gn)=0.2
+ v(xdut.xi1.sp)=0.2 v(xdut.xi1.sn)=0.2 v(xdut.xi2.sp)=0.2 v(xdut.xi2.sn)=0.2
+ v(xdut.x1p)={vdd/2} v(xdut.x1n)={vdd/2} v(xdut.x2p)={vdd/2} v(xdut.x2n)={vdd/2}
+ v(xdut.xi1.crpb)=0.5 v(xdut.xi1.crnb)=0.5 v(xdut.xi2.crpb)=0.5 v(xdut.xi2.crnb)=0.5
