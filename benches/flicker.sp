* flicker: OTA1's 1/f noise per device, referred to its input, 1 Hz-1 kHz (review R11, C7)
* OTA1 itself, fed by the bias cell at the corner and temperature of the run (review R3), in the
* loop of ota1_dc at zero differential output: input common mode at VCMI = 0.2 V, differential
* feedback from bench-side E sources, output common mode held at VOCM by a bench-side loop around
* CMC. So every device carries the current and sits at the voltages it has in the OTA, and the
* bench follows ip/ota1.spice's sizes by itself.
* VNS, in series with the differential input, is the .noise input: the closed loop's transfer
* from VNS to the differential output is H = A / (1 + A), flat over the band, and any output
* noise divided by H is referred to the OTA's input. ngspice's totals plot holds each device's own
* noise sources integrated over 1 Hz-1 kHz at the output; a device's PSP 'flicker' vector (the
* first of the two that carry that name; the second, the edge transistor's, is zero with this
* kit's cards: the six devices' first vectors add up to the total, printed as flicker_share) over
* H is its 1/f noise at OTA1's input. One device each: XM1 (INP-side pair), XM3 (folding sink),
* XM9 (pMOS load). Budget of review R11, at 125 C: pair 2.8, sink 2.2, load 1.4 uV.
* Prints vn_pair_uv, vn_sink_in_uv, vn_load_in_uv, vn_in_uv (OTA1's whole input noise in the band,
* 1/f and white, all devices), flicker_share (the six devices' 1/f over vn_in, in power), the
* devices' gate areas in um2 (area_pair_um2, area_sink_um2, area_load_um2) and their currents
* (id_pair_ua, id_sink_ua, id_load_ua).
.param vdd=1.2
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VCMI vcmi 0 0.2
VOCM vocm 0 {vdd/2}
Xb vdd 0 ib1 ib2 bias
* IB2 conducts into a bench-side pMOS diode (OTA2 is not in this bench).
XD2 ib2 ib2 vdd vdd sg13_lv_pmos w=45u l=10u ng=5
Xdut vdda 0 inp inn outp outn cmc ib1 vbcm ota1
* Differential loop: Vin_diff = V(vnx) - Vout_diff, split about VCMI.
VNS vnx 0 dc 0 ac 1
Eod vod 0 outp outn 1
Ep inp vcmi vnx vod 0.5
En inn vcmi vod vnx 0.5
* Output common-mode loop around CMC.
Ecm cmc vbcm vol='(v(outp)+v(outn))/2-v(vocm)'
.control
op
let ip = @n.xdut.xm1.nsg13_lv_pmos[ids]*1e6
let is = @n.xdut.xm3.nsg13_lv_nmos[ids]*1e6
let il = @n.xdut.xm9.nsg13_lv_pmos[ids]*1e6
let ap = @n.xdut.xm1.nsg13_lv_pmos[w]*@n.xdut.xm1.nsg13_lv_pmos[l]*1e12
let as = @n.xdut.xm3.nsg13_lv_nmos[w]*@n.xdut.xm3.nsg13_lv_nmos[l]*1e12
let al = @n.xdut.xm9.nsg13_lv_pmos[w]*@n.xdut.xm9.nsg13_lv_pmos[l]*1e12
set ip_s = $&ip
set is_s = $&is
set il_s = $&il
set ap_s = $&ap
set as_s = $&as
set al_s = $&al
noise v(outp, outn) vns dec 20 1 1k 1
setplot noise2
let h = onoise_total / inoise_total
let vp = onoise_total_n.xdut.xm1.nsg13_lv_pmos_flicker / h * 1e6
let vs = onoise_total_n.xdut.xm3.nsg13_lv_nmos_flicker / h * 1e6
let vl = onoise_total_n.xdut.xm9.nsg13_lv_pmos_flicker / h * 1e6
let vp2 = onoise_total_n.xdut.xm2.nsg13_lv_pmos_flicker / h * 1e6
let vs2 = onoise_total_n.xdut.xm4.nsg13_lv_nmos_flicker / h * 1e6
let vl2 = onoise_total_n.xdut.xm10.nsg13_lv_pmos_flicker / h * 1e6
let vin = inoise_total * 1e6
let share = (vp^2 + vs^2 + vl^2 + vp2^2 + vs2^2 + vl2^2) / vin^2
echo "vn_pair_uv = $&vp"
echo "vn_sink_in_uv = $&vs"
echo "vn_load_in_uv = $&vl"
echo "vn_in_uv = $&vin"
echo "flicker_share = $&share"
echo "area_pair_um2 = $ap_s"
echo "area_sink_um2 = $as_s"
echo "area_load_um2 = $al_s"
echo "id_pair_ua = $ip_s"
echo "id_sink_ua = $is_s"
echo "id_load_ua = $il_s"
.endc
.end
