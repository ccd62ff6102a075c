sw1_ron: on-resistance of sw1's input sampling switches at mid-rail, gates driven
* The first integrator's input switches (XS1P: AP to CSPB, XS1N: AN to CSNB, on P1D) sample the
* input on Cs = 2 pF (caps1). The architecture asks for Ron Cs << 10 ns; the design budget is
* Ron Cs <= 5 ns, Ron <= 2.5 kOhm, at mid-rail, where a transmission gate is at its weakest
* (ip/sw1.spice: W = 16 um, about 2.35 kOhm at ss_cold). P1D and P1DB are driven to the rails;
* every other switch is off (its gates at the rails), its nodes at mid-rail. The input sides sit
* at VDD/2, the bottom plates 1 mV above; Ron = 1 mV over each source's current (DC operating
* point). Prints ron_p_kohm, ron_n_kohm and ron_kohm, the larger.
.param vdd=1.2 dv=1m
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VAP ap 0 {vdd/2}
VAN an 0 {vdd/2}
VCP cspb 0 {vdd/2 + dv}
VCN csnb 0 {vdd/2 + dv}
VREFP vrefp 0 1.0
VCMI vcmi 0 0.2
* gates: P1D on; P1, P2, P2D, the DAC selects, SH and RST off
VON on 0 {vdd}
XDUT vdd 0 ap an vrefp 0 vcmi mid 0 on on 0 0 on 0 on
+ 0 on 0 on 0 on 0 on mid mid cspb csnb mid mid mid mid mid mid mid mid sw1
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
