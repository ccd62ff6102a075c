* bias_ib: operating point of the bias cell alone, with the OTAs' bias diodes as bench loads
* Prints ib1_ua, ib2_ua (the currents the outputs sink from the diode loads) and itot_ua (all the
* current the supply gives: core, start-up and both outputs). signoff runs it at 0, 27 and 125 C
* at each corner. The start-up is checked separately by benches/bias_start.sp (a failed .op would
* silently fall back to a transient one; these currents and the start-up node are printed to see it).
.param vdd=1.2
VDD vdd 0 {vdd}
XB vdd 0 ib1 ib2 bias
* Bench loads: diode-connected pMOS as OTA1's (10 uA) and OTA2's (5 uA) IB diodes; 0 V sources
* count each output's current.
VM1 vdd ld1 0
XL1 ib1 ib1 ld1 ld1 sg13_lv_pmos w=10u l=1u ng=2 m=1
VM2 vdd ld2 0
XL2 ib2 ib2 ld2 ld2 sg13_lv_pmos w=5u l=1u ng=1 m=1
.control
op
let ib1_ua = i(VM1) * 1e6
let ib2_ua = i(VM2) * 1e6
let itot_ua = -i(VDD) * 1e6
print ib1_ua ib2_ua itot_ua
let vib1_v = v(ib1)
let vn_v = v(xb.vn)
let su_v = v(xb.su)
print vib1_v vn_v su_v
.endc
.end
