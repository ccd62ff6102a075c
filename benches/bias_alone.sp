bias_alone bench: the bias cell alone, ideal supply and loads (signoff/bias.toml)
* The `bias` cell from an ideal VDD, IB1 and IB2 sinking from ideal sources at the OTAs' diode
* level in place of the OTAs (not drawn, and the block's row needs a bench whose cells are all
* drawn): VDD - 0.5 V, the pMOS diodes' Vsg at their currents (benches/bias_ib.sp reads the IB pins
* at 0.69-0.70 V at tt, 1.2 V, 0-125 C on the schematic). The modulator's rows (benches/bias_ib.sp,
* benches/bias_start.sp) stay in signoff/tetdrift.toml.
* Prints ib1_ua, ib2_ua (the currents the outputs sink), itot_ua (all the current the cell draws:
* core, start-up and both outputs), vn_v and su_v (the core's gate and the start-up node: SU near
* 0 V says the core is up and the start-up device off). signoff runs it at 0, 27 and 125 C.
.param vdd=1.2
VDD vdd 0 {vdd}
XB vdd 0 ib1 ib2 bias
* the OTAs' diode level, through 0 V sources that read the currents
VL ld 0 {vdd-0.5}
VM1 ld ib1 0
VM2 ld ib2 0
.control
op
let ib1_ua = i(VM1) * 1e6
let ib2_ua = i(VM2) * 1e6
let itot_ua = (-i(VDD) + i(VM1) + i(VM2)) * 1e6
let vn_v = v(xb.vn)
let su_v = v(xb.su)
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "itot_ua = $&itot_ua"
echo "vn_v = $&vn_v"
echo "su_v = $&su_v"
.endc
.end
