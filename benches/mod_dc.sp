* mod_dc: the whole transistor-level modulator converting a 0.25 FS DC input (0.125 V differential
* at VDD/2 common mode); bitstream mean over cycles 33-288 after release (coded +1/-1), and the
* mean power drawn from the supply and every reference (VREFP, VREFN, VCMI, VOCM) over that window.
.param vdd=1.2 vin=0.125 vcm=0.4 tm=0 ncyc=288
.include tetdrift_tb.inc
* Integration settings and the step limit tmax: benches/tetdrift_tb.inc.
.tran 5n {tstop} 0 {tmax}
.control
save bs vdd vrefp vcmi vocm vdd#branch vrefp#branch vrefn#branch vcmi#branch vocm#branch xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.xi2.gp xdut.xi2.gn
.endc
.include runmod.inc
.include bitmean.inc
.control
let p = -(v(vdd)*vdd#branch + v(vrefp)*vrefp#branch + v(vcmi)*vcmi#branch + v(vocm)*vocm#branch)
meas tran pavg avg p from=$&t0 to=$&t1
let puw = pavg*1e6
echo "p_uw = $&puw"
* OTA1's differential output (x1) at the ends of cycles 32 and 288 (review R6), and OTA2's input
* common mode at the end of the window against VCMI (issue 4, case 1), in mV.
let x1d = v(xdut.x1p) - v(xdut.x1n)
let tx = t0 - 5n
meas tran x1_32 find x1d at=$&tx
let tx = t1 - 5n
meas tran x1_288 find x1d at=$&tx
let vcm2 = (v(xdut.xi2.gp) + v(xdut.xi2.gn))/2
meas tran icm2_end find vcm2 at=$&tx
let icm2_mv = (icm2_end - 0.2)*1e3
echo "ota2_icm_err_mv = $&icm2_mv"
.endc
.end
