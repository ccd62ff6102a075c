* flicker: single-device check of the kit's 1/f noise at OTA1's sizes and currents (review R11)
* One device of each kind, source at its rail, drain fed by an ideal current source at OTA1's tt
* current (pair 25 uA, sink 39 uA, load 14.4 uA) and held at OTA1's Vds by a DC servo on the gate
* (a 1 kOhm / 1 F filter, so the servo adds nothing above a millihertz). .noise from the gate
* source, 1 Hz to 1 kHz, gives each device's own gate-referred noise (1/f dominated in this band);
* vn_*_uv are its rms in uV. The input-referred parts scale sink and load by their gm over the
* pair's: vn_sink_in_uv = vn_sink_uv gm_sink / gm_pair, and likewise for the load. The budget of
* review R11 is pair 2.8, sinks 2.2, loads 1.4 uV at 125 C; currents here are the tt currents.
.param vdd=1.2
VDD vdd 0 {vdd}
* pair pMOS 220u/5u, Vsd 0.45 V
Vgp gp gps dc 0 ac 1
Ep gps vdd fp1 0 1
Rp1 fp fp0 1k
Cp1 fp0 0 1
Ep0 fp1 0 vol='-20*(v(vdd)-v(fp0)-0.45)'
XMP fp gp vdd vdd sg13_lv_pmos w=220u l=5u ng=22
IP fp 0 25u
* sink nMOS 120u/7.5u, Vds 0.27 V
Vgn gn gns dc 0 ac 1
En gns 0 fn1 0 1
Rn1 fn fn0 1k
Cn1 fn0 0 1
En0 fn1 0 vol='0.3+20*(v(fn0)-0.27)'
XMN fn gn 0 0 sg13_lv_nmos w=120u l=7.5u ng=12
IN vdd fn 39u
* load pMOS 130u/10u, Vsd 0.25 V
Vgl gl gls dc 0 ac 1
El gls vdd fl1 0 1
Rl1 fl fl0 1k
Cl1 fl0 0 1
El0 fl1 0 vol='-20*(v(vdd)-v(fl0)-0.25)'
XML fl gl vdd vdd sg13_lv_pmos w=130u l=10u ng=13
IL fl 0 14.4u
.control
op
let rs = @n.xmn.nsg13_lv_nmos[gm]/@n.xmp.nsg13_lv_pmos[gm]
let rl = @n.xml.nsg13_lv_pmos[gm]/@n.xmp.nsg13_lv_pmos[gm]
set rsv = $&rs
set rlv = $&rl
noise v(fp) vgp dec 20 1 1k 1
let vp = inoise_total*1e6
echo "vn_pair_uv = $&vp"
noise v(fn) vgn dec 20 1 1k 1
let vn = inoise_total*1e6
let vni = vn*$rsv
echo "vn_sink_uv = $&vn"
echo "vn_sink_in_uv = $&vni"
noise v(fl) vgl dec 20 1 1k 1
let vl = inoise_total*1e6
let vli = vl*$rlv
echo "vn_load_uv = $&vl"
echo "vn_load_in_uv = $&vli"
echo "area_pair_um2 = 1100"
echo "area_sink_um2 = 900"
echo "area_load_um2 = 1300"
.endc
.end
