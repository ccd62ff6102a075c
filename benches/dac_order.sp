* dac_order: the whole modulator through reset and 16 cycles at 0.8 FS, where x2 is large and D
* changes often (review R7). benches/dac_order.py reads the written waveforms and prints:
*   d_lag_ns     the least time from P2D's fall to the next edge of D (the comparator's Q), >= 1 ns;
*   sel_idle_v   the highest DAC select (DP, DN) while P2D is low, which must stay at VSS;
*   top_min_v, top_max_v  the extremes of the Cr top plates (summing nodes) of both integrators;
*   bs_delay_ns  the latest edge of the BS pin after the CLK rise before it, from the first strobe
*                after release on (pin table: <= 40 ns); bs_release_ns, the time of a BS edge at
*                release itself, where the latch takes the decision held since the last strobe
*                (-1 when there is none);
*   release_errors  review C2: 1 for each of RSTB (the integrators' and the comparator's reset,
*                latched in ctrl) rising while P2 is low, STB (the strobe) rising while RSTB is
*                low, and Q moving between the release and the first strobe after it.
.param vdd=1.2 vin=0.4 vcm=0.4 tm=0 ncyc=16
.include tetdrift_tb.inc
* Settings: trtol 7 with a 20 ns step limit, tighter than the other whole-modulator decks'
* (benches/tetdrift_tb.inc): the rows time edges of D, BS, RSTB and STB to the nanosecond and read
* the summing nodes' lowest and highest points, which the coarser steps of trtol 40 place less
* well (a scratch run at trtol 200 with 100 ns read top_min_v -0.176 V against -0.067 V and a D
* edge inside P2D: docs/notes/transient-cost.md).
.option trtol=7
.param tmax=20n
.tran 5n {tstop} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
save vdd xdut.p2d xdut.q xdut.dp xdut.dn xdut.xi1.sp xdut.xi1.sn xdut.xi2.sp xdut.xi2.sn clk bs xdut.p2 xdut.rstb xdut.stb
.endc
.include runmod.inc
.control
wrdata dac_order.txt v(vdd) v(xdut.p2d) v(xdut.q) v(xdut.dp) v(xdut.dn) v(xdut.xi1.sp) v(xdut.xi1.sn) v(xdut.xi2.sp) v(xdut.xi2.sn) v(clk) v(bs) v(xdut.p2) v(xdut.rstb) v(xdut.stb)
.endc
.end
