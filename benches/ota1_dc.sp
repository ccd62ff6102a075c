* ota1_dc: OTA1 DC gain at zero differential output and at +-0.2 V per side (review R2, R12, C7)
* OTA1 takes its bias from the bias cell (review R3). Its input common mode is VCMI = 0.2 V: a
* bench-side differential loop (E sources) sets Vin_diff = Vt - Vout_diff around VCMI, so the DC
* operating point holds the output at the target Vt; the output common mode is held at VOCM by a
* bench-side loop around CMC (CMC = VBCM + (output CM - VOCM)), since cmfb1 has no DC operating
* point. Operating points at Vt = 0 and at Vt = -0.4 and +0.4 V (+-0.2 V per side).
* Gain, small-signal (review C7): at each operating point two .tf runs from Vt give
* d(Vout_diff)/dVt and d(Vin_diff)/dVt; their ratio is the open-loop gain d(Vout_diff)/d(Vin_diff)
* there, exactly, since the loop's sources are ideal (Vin_diff's share of Vt, 1/(1 + A), is solved
* as a small-signal quantity, not as a difference of two large ones).
* Cross-check: the same gain from two .op points 4 mV apart in Vt (the first cut's method, whose
* input difference, 4 mV / A, falls to a fraction of a uV at high gain, near the .op tolerance).
* Prints gain_db (small-signal, zero output), gain_swing_db (small-signal, the lower of the two
* swing points), gain_op_db and gain_swing_op_db (the .op pairs), gain_check_db (the largest
* difference between the two readings over the three points), vicm_v (input CM), vsd_tail_v
* (tail device Vsd), iq_ua (OTA1's supply current, its IB diode included), and at zero output
* isink_tail (one folding sink's current over the tail's, review C4) and iload_tail (one load's).
.param vdd=1.2
Xb vdd 0 ib1 ib2 bias
* IB2 conducts into a bench-side pMOS diode (OTA2 is not in this bench).
XD2 ib2 ib2 vdd vdd sg13_lv_pmos w=45u l=10u ng=5
.include ota1_loop.inc
.include ota1_meas.inc
* Device currents at zero output (review C4), by the schematic's names, which the extracted ota1
* keeps (scripts/merge_fingers.py)
.control
alter vt dc=0
op
let rs = @n.xdut.xm3.nsg13_lv_nmos[ids] / @n.xdut.xmt.nsg13_lv_pmos[ids]
let rl = @n.xdut.xm9.nsg13_lv_pmos[ids] / @n.xdut.xmt.nsg13_lv_pmos[ids]
echo "isink_tail = $&rs"
echo "iload_tail = $&rl"
.endc
.end
