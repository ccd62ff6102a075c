* testmode: TM = 1 samples VTST = {vcm} on both input paths; INP/INN are held at +-0.0625 V about
* VDD/2 to prove they are open. The bitstream mean over cycles 33-288 after release is the
* modulator's own offset in FS (0 for an ideal modulator). signoff sets vcm by the row's 'at'.
.param vdd=1.2 vcm=0.4 vin=0.125 tm=1 ncyc=288
.include tetdrift_tb.inc
* Integration settings and the step limit tmax: benches/tetdrift_tb.inc.
.tran 5n {tstop} 0 {tmax}
.control
save bs vdd clk vtst xdut.ap xdut.an
.endc
.include runmod.inc
.include bitmean.inc
.control
* Review C6: VTST must reach the sampling capacitors. AP and AN (the test-mode mux's outputs, which
* the Cs bottoms sample in phase 1) against VTST, 2 ns before CLK's fall that ends phase 1 of cycle
* 288, in mV; tm_vtst_mv is the larger magnitude of the two. With the mux open or VTST lost, AP and
* AN would float away from VTST and this row fails, where the bitstream mean alone could still read 0.
let tx = t1 - 2n
let apv = v(xdut.ap) - v(vtst)
let anv = v(xdut.an) - v(vtst)
meas tran tm_ap find apv at=$&tx
meas tran tm_an find anv at=$&tx
let tm_ap_mv = tm_ap*1e3
let tm_an_mv = tm_an*1e3
let tm_vtst_mv = max(abs(tm_ap_mv), abs(tm_an_mv))
echo "tm_ap_mv = $&tm_ap_mv"
echo "tm_an_mv = $&tm_an_mv"
echo "tm_vtst_mv = $&tm_vtst_mv"
.endc
.end
