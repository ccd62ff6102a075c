* testmode: TM = 1 samples VTST = {vcm} on both input paths; INP/INN are held at +-0.0625 V about
* VDD/2 to prove they are open. The bitstream mean over cycles 33-288 after release is the
* modulator's own offset in FS (0 for an ideal modulator). signoff sets vcm by the row's 'at'.
.param vdd=1.2 vcm=0.4 vin=0.125 tm=1 ncyc=288
.include tetdrift_tb.inc
* Gear at signoff's reltol 1e-4 with a looser truncation-error tolerance (trtol 100, default 7), a
* 50 ns step limit and gmin 1e-10 (default 1e-12): about 4 s a cycle instead of 6-9 (review R13).
* Without the larger gmin these settings stopped on 'Timestep too small' at clock edges; with it
* six short whole-modulator runs at the three corners ran (docs/notes/transient-cost.md).
.options method=gear reltol=1e-4 trtol=100 gmin=1e-10
.tran 5n {tstop} 0 50n
.control
save bs vdd clk
run
.endc
.include bitmean.inc
.end
