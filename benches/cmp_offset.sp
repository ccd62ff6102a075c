* cmp_offset: the comparator's input offset and hysteresis, one mismatch sample a run (issue 6)
* The `cmp` cell strobed at 512 kHz (CLK pulse, 0.5 ns edges, phase 1 = CLK high), inputs about
* VDD/2 (OTA2's output common mode VOCM), INP - INN = v(vd) a slow ramp, up then down. Strobe k is
* CLK's rise at s_k = T/2 + k T; RSTN holds Q = 0 until 1.25 T, so strobe 1 is the first decision.
* Two transients of the same sample (alter keeps its mismatch):
*   coarse: vd from -80 mV up to +80 mV at strobe 81 and back to -80 mV at strobe 161, 2 mV a
*           strobe; the trip points to 2 mV: up (Q's first rise), down (Q's first fall after
*           the peak).
*   fine:   from 4 mV below the coarse up-trip to 1 mV above it (strobes 1-51), then +80 mV for
*           two strobes (Q = 1 whatever the hysteresis), then from 4 mV above the coarse down-trip
*           to 1 mV below it (strobes 54-104), 0.1 mV a strobe.
* A trip point is vd at the strobe that flips Q, less half a step (the threshold lies between that
* strobe's vd and the one before). Figures: vos_mv = (up + down) / 2, hyst_mv = up - down (0 for a
* comparator with no memory of its last decision; positive for hysteresis), vup_mv, vdown_mv.
* Resolution: each trip point to +-0.05 mV, so hyst_mv reads within +-0.1 mV of the true value
* (-0.1 to 0 mV for this cell at tt, ss_cold and ff_hot and in 50 mismatch samples at tt).
* If a fine trip falls outside its window the deck echoes an Error line, which voids the run.
.param vdd=1.2
.param tclk=1953.125n
VDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
VRST rstn 0 pwl(0 0 {1.25*tclk} 0 {1.25*tclk+0.5n} {vdd})
* coarse ramp: -80 mV at s_1 = 1.5 T, +80 mV at s_81 = 81.5 T, -80 mV at s_161 = 161.5 T
VD vd 0 pwl(0 -0.08 2929.6875n -0.08 159179.6875n 0.08 315429.6875n -0.08)
VCM cm 0 {vdd/2}
EINP inp cm vd 0 0.5
EINN inn cm vd 0 -0.5
XC vdd 0 inp inn clk rstn q qb cmp
* Breakpoints 3 ns and 2 ns before each CLK rise (and 2 ns and 1 ns before each fall), from a source
* that drives only a resistor: the simulator then comes into each clock edge in short steps. With
* 20 ns steps up to the edge, ngspice stopped on 'Timestep too small' (node xc.ts, the tail node,
* which has no DC path while CLK is low) at a CLK rise at tt with no mismatch, and in 3 of 20
* mismatch samples of a first cut (docs/notes/cmp-offset-bench.md).
VPRE pre 0 pulse(0 1 {tclk/2-3n} 1n 1n {tclk/2} {tclk})
RPRE pre 0 1meg
.control
save q vd vdd
* Scalars pass from one transient to the next as control variables (set): each analysis makes a
* new plot, and a vector made with let belongs to the plot it was made in.
* ---- coarse: 162 cycles, signoff's integration settings with a 20 ns step limit
tran 1n 316406.25n 0 20n
let tclk = 1953.125e-9
let vh = v(vdd)[0] / 2
set vh_s = $&vh
let s81 = 81.5 * tclk
meas tran tcu when v(q)=$&vh rise=1
meas tran vcu find v(vd) at=$&tcu
meas tran tcd when v(q)=$&vh fall=1 td=$&s81
meas tran vcd find v(vd) at=$&tcd
* ---- fine: 105 cycles
let s1 = 1.5 * tclk
let s51 = 51.5 * tclk
let s54 = 54.5 * tclk
let s104 = 104.5 * tclk
let ta = s51 + 0.7 * tclk
let tb = s51 + 0.8 * tclk
let tc = s54 - 0.3 * tclk
let tdn = s54 - 0.2 * tclk
let u0 = vcu - 4e-3
let u1 = vcu + 1e-3
let d0 = vcd + 4e-3
let d1 = vcd - 1e-3
let tstop = 105 * tclk
let lo_u = s1 + 0.5 * tclk
let hi_u = s51 + 0.5 * tclk
let lo_d = s54 + 0.5 * tclk
let hi_d = s104 + 0.5 * tclk
set tdn_s = $&tdn
set lo_u_s = $&lo_u
set hi_u_s = $&hi_u
set lo_d_s = $&lo_d
set hi_d_s = $&hi_d
alter @vd[pwl] = [ 0 $&u0 $&s1 $&u0 $&s51 $&u1 $&ta $&u1 $&tb 0.08 $&tc 0.08 $&tdn $&d0 $&s54 $&d0 $&s104 $&d1 ]
tran 1n $&tstop 0 20n
meas tran tfu when v(q)=$vh_s rise=1
meas tran vfu find v(vd) at=$&tfu
meas tran tfd when v(q)=$vh_s fall=1 td=$tdn_s
meas tran vfd find v(vd) at=$&tfd
if tfu < $lo_u_s
  echo "Error: cmp_offset: the fine up-ramp tripped at its first strobe"
end
if tfu > $hi_u_s
  echo "Error: cmp_offset: the fine up-ramp did not trip"
end
if tfd < $lo_d_s
  echo "Error: cmp_offset: the fine down-ramp tripped at its first strobe"
end
if tfd > $hi_d_s
  echo "Error: cmp_offset: the fine down-ramp did not trip"
end
* half a fine step (0.05 mV) back towards the previous strobe
let vup = vfu - 0.05e-3
let vdown = vfd + 0.05e-3
let vup_mv = vup * 1e3
let vdown_mv = vdown * 1e3
let vos_mv = (vup + vdown) / 2 * 1e3
let hyst_mv = (vup - vdown) * 1e3
echo "vup_mv = $&vup_mv"
echo "vdown_mv = $&vdown_mv"
echo "vos_mv = $&vos_mv"
echo "hyst_mv = $&hyst_mv"
.endc
.end
