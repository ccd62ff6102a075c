sw2_ron: on-resistance of sw2's input sampling switches at mid-rail, gates driven
* The second integrator's input switches (XS1P: INP to CSPB, XS1N: INN to CSNB, on P1D) sample
* OTA1's outputs, which sit near VOCM = VDD/2, on Cs2 = 0.8 pF. The design budget is that of the
* first integrator's (benches/sw1_ron.sp): Ron Cs <= 5 ns, so Ron <= 6.25 kOhm at mid-rail
* (ip/sw2.spice: W = 8 um, about 4.7 kOhm at ss_cold). P1D and P1DB are driven to the rails;
* every other switch is off (its gates at the rails), its nodes at mid-rail. The input sides sit
* at VDD/2, the bottom plates 1 mV above; Ron = 1 mV over each source's current (DC operating
* point). Prints ron_p_kohm, ron_n_kohm and ron_kohm, the larger.
.param vdd=1.2 dv=1m
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VAP inp 0 {vdd/2}
VAN inn 0 {vdd/2}
VCP cspb 0 {vdd/2 + dv}
VCN csnb 0 {vdd/2 + dv}
VREFP vrefp 0 1.0
VCMI vcmi 0 0.2
* gates: P1D on; P1, P2, P2D, the DAC selects, SH and RST off
VON on 0 {vdd}
XDUT vdd 0 inp inn vrefp 0 vcmi mid 0 on on 0 0 on 0 on
+ 0 on 0 on 0 on 0 on mid mid cspb csnb mid mid mid mid mid mid mid mid sw2
.control
op
let rp = 1m / abs(i(vcp)) / 1000
let rn = 1m / abs(i(vcn)) / 1000
let r = rp
if rn > rp
  let r = rn
end
echo "ron_p_kohm = $&rp"
echo "ron_n_kohm = $&rn"
echo "ron_kohm = $&r"
.endc
.end
