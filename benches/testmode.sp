* testmode: TM = 1 samples VTST = {vcm} on both input paths; INP/INN are held at +-0.0625 V about
* VDD/2 to prove they are open. The bitstream mean over cycles 33-288 after release is the
* modulator's own offset in FS (0 for an ideal modulator). signoff sets vcm by the row's 'at'.
.param vdd=1.2 vcm=0.4 vin=0.125 tm=1 ncyc=288
.include tetdrift_tb.inc
* reltol 1e-3 here (signoff's default is 1e-4): the whole modulator then takes about a third of the
* time per cycle (review R13), and cm_release's figures moved by under 0.1 mV (lead's runs).
.options reltol=1e-3
.tran 5n {tstop} 0 100n
.control
save bs vdd clk
run
.endc
.include bitmean.inc
.end
