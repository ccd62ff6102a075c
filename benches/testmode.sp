* testmode: TM = 1 samples VTST = {vcm} on both input paths; INP/INN are held at +-0.0625 V about
* VDD/2 to prove they are open. The bitstream mean over cycles 33-288 after release is the
* modulator's own offset in FS (0 for an ideal modulator). signoff sets vcm by the row's 'at'.
.param vdd=1.2 vcm=0.4 vin=0.125 tm=1 ncyc=288
.include tetdrift_tb.inc
* signoff's integration settings (gear, reltol 1e-4) with a 20 ns step limit. Looser settings ran
* faster but stopped on 'Timestep too small' at clock edges more often; these stop too, less often
* (docs/notes/transient-cost.md).
.tran 5n {tstop} 0 20n
.control
save bs vdd clk
run
.endc
.include bitmean.inc
.end
