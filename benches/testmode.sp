* testmode: TM = 1 samples VTST = {vcm} on both input paths; INP/INN are held at +-0.0625 V about
* VDD/2 to prove they are open. It runs in segments through benches/modseg.py (benches/runseg.inc),
* which measures from the saved vectors: the bitstream mean over cycles 33-288 after release, the
* modulator's own offset in FS (0 for an ideal modulator), and review C6's check that VTST reaches
* the sampling capacitors: AP and AN (the test-mode mux's outputs, which the Cs bottoms sample in
* phase 1) against VTST 2 ns before the CLK fall that ends phase 1 of cycle 288; from x1 (saved for
* it) at every cycle's end, the input-referred offset from the state-corrected mean (vos_uv, review
* D1) and the cycles whose x1 step does not follow its bit (wrong_cycles, review D9). signoff sets
* vcm by the row's 'at'.
.param vdd=1.2 vcm=0.4 vin=0.125 tm=1 ncyc=288
.include tetdrift_tb.inc
* Integration settings and the step limit tmax: benches/tetdrift_tb.inc.
.tran 5n {tstop} 0 {tmax}
.control
save bs vdd clk vtst xdut.ap xdut.an xdut.x1p xdut.x1n
.endc
.include runseg.inc
.end
