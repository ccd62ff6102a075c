* mod_dc: the whole transistor-level modulator converting a 0.25 FS DC input (0.125 V differential
* at VDD/2 common mode), 8 reset cycles and 288 after release. It runs in segments through
* benches/modseg.py (benches/runseg.inc), which measures from the saved vectors: the bitstream mean
* over cycles 33-288 after release (coded +1/-1) and its bits, the mean power drawn from the supply
* and every reference (VREFP, VREFN, VCMI, VOCM) over that window, OTA1's differential output x1 at
* the ends of cycles 32 and 288 (review R6), and OTA2's input common mode at the end of the window
* against VCMI (issue 4, case 1); from x1 at every cycle's end, the state-corrected mean (mean_exact)
* and the DC gain error at 0.25 FS (gain_err_pct) (reviews D1, D2), and the cycles whose x1 step does
* not follow the bit that drives it (wrong_cycles, review D9).
.param vdd=1.2 vin=0.125 vcm=0.4 tm=0 ncyc=288
.include tetdrift_tb.inc
* Integration settings and the step limit tmax: benches/tetdrift_tb.inc.
.tran 5n {tstop} 0 {tmax}
.control
save bs vdd vrefp vcmi vocm vdd#branch vrefp#branch vrefn#branch vcmi#branch vocm#branch xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.xi2.gp xdut.xi2.gn
.endc
.include runseg.inc
.end
