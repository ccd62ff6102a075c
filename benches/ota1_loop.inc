* ota1_loop.inc: OTA1 in the loops of its DC benches (benches/ota1_dc.sp with the bias cell,
* benches/ota1_alone.sp with an ideal current, benches/model_gain.sp); the including deck sets vdd
* and sinks OTA1's bias current from node ib1. Vt sets the differential output (see ota1_dc.sp).
* The measurements of ota1_dc and ota1_alone: benches/ota1_meas.inc.
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VCMI vcmi 0 0.2
VOCM vocm 0 {vdd/2}
Vt vt 0 0
Xdut vdda 0 inp inn outp outn cmc ib1 vbcm ota1
* Differential loop: Vin_diff = Vt - Vout_diff, split about VCMI.
Eod vod 0 outp outn 1
Eid vid 0 inp inn 1
Ep inp vcmi vt vod 0.5
En inn vcmi vod vt 0.5
* Output common-mode loop around CMC.
Ecm cmc vbcm vol='(v(outp)+v(outn))/2-v(vocm)'
