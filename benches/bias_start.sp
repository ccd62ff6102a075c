* bias_start: start-up of the bias cell alone after a VDD ramp, and out of its zero-current state
* Three transients in one deck, each from every node at 0 V with the supply (the t = 0 operating
* point has VDD = 0; no .ic and no uic):
*  1. VDD ramps 0 -> {vdd} over 1 us, 50 us hold: prints ib1_1us_ua, ib2_1us_ua at 51 us.
*  2. VDD ramps over 10 ms, 200 us hold: prints ib1_10ms_ua, ib2_10ms_ua at 10.2 ms.
*  3. VDD ramps over 1 us while a bench switch holds the core's gate node xb.vn at VSS (the
*     degenerate zero-current state) until 20 us; released, it is read 100 us later: prints
*     ib1_hold_ua, ib2_hold_ua at 120 us. Why: in simulation the ramps alone kick the core out of
*     zero (coupling of the ramp into VN, then the K = 4 loop's gain above one in weak inversion),
*     so runs 1 and 2 start even without the start-up device; run 3 shows that the start-up
*     device, not the ramp, brings the core up (review note for the bias_startup_removed fault).
* The loads are the OTAs' diode-connected pMOS (10 uA and 5 uA), as in benches/bias_ib.sp.
.param vdd=1.2
.param tramp=1u
.param hold=0
VDD vdd 0 pwl(0 0 {tramp} {vdd})
XB vdd 0 ib1 ib2 bias
VM1 vdd ld1 0
XL1 ib1 ib1 ld1 ld1 sg13_lv_pmos w=10u l=1u ng=2 m=1
VM2 vdd ld2 0
XL2 ib2 ib2 ld2 ld2 sg13_lv_pmos w=5u l=1u ng=1 m=1
* Bench-only hold switch on the core's nMOS gate node (open, 1e15 Ohm, unless hold = 1).
.model swhold sw vt=0.5 vh=0.1 ron=100 roff=1e15
VCTL ctl 0 pwl(0 {hold} 20u {hold} 20.01u 0)
SH xb.vn 0 ctl 0 swhold
.control
save vm1#branch vm2#branch vdd
* 1: 1 us ramp, 50 us hold; values at the last time point; vdd at mid-ramp shows the ramp that ran
alterparam tramp=1u
alterparam hold=0
reset
tran 10n 51u 0 100n
let nend = length(time) - 1
let ib1_1us_ua = vm1#branch[nend] * 1e6
let ib2_1us_ua = vm2#branch[nend] * 1e6
meas tran vdd_mid_1us_v find v(vdd) at=0.5u
print ib1_1us_ua ib2_1us_ua
* 2: 10 ms ramp, 200 us hold
alterparam tramp=10m
alterparam hold=0
reset
tran 1u 10.2m 0 10u
let nend = length(time) - 1
let ib1_10ms_ua = vm1#branch[nend] * 1e6
let ib2_10ms_ua = vm2#branch[nend] * 1e6
meas tran vdd_mid_10ms_v find v(vdd) at=5m
print ib1_10ms_ua ib2_10ms_ua
* 3: 1 us ramp, core held at zero to 20 us, read at 120 us
alterparam tramp=1u
alterparam hold=1
reset
tran 10n 120u 0 100n
let nend = length(time) - 1
let ib1_hold_ua = vm1#branch[nend] * 1e6
let ib2_hold_ua = vm2#branch[nend] * 1e6
print ib1_hold_ua ib2_hold_ua
.endc
.end
