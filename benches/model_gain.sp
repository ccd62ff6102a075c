* model_gain: OTA1's DC gain against its differential output, for the model (benches/model.py).
* OTA1 fed by the bias cell in the loops of benches/ota1_loop.inc; at each target differential
* output Vt from -0.6 to +0.6 V (+-0.3 V per side, past R12's +-0.2 V) the open-loop gain
* d(Vout_diff)/d(Vin_diff) from two .tf runs, as benches/ota1_dc.sp reads it. Prints a line a
* point: "gain_point vod_v gain_db".
.param vdd=1.2
Xb vdd 0 ib1 ib2 bias
* IB2 conducts into a bench-side pMOS diode (OTA2 is not in this bench), as in ota1_dc.sp.
XD2 ib2 ib2 vdd vdd sg13_lv_pmos w=45u l=10u ng=5
.include ota1_loop.inc
.control
set noaskquit
let ga = vector(3)
foreach t -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6
  alter vt dc=$t
  op
  let ga[0] = v(outp) - v(outn)
  tf v(vod) vt
  let ga[1] = transfer_function
  tf v(vid) vt
  let ga[2] = transfer_function
  let vo = ga[0]
  let g = 20*log10(abs(ga[1]/ga[2]))
  echo "gain_point $&vo $&g"
end
.endc
.end
