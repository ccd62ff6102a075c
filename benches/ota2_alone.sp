* ota2_alone: OTA2's DC gain loop on the cell alone (signoff/ota2.toml: drc, lvs and pex of the
* drawn ota2 run there, and a row needs a bench whose cells are all drawn). The loops of
* benches/ota1_loop.inc with ota2 in place of ota1, and the figures of benches/ota1_meas.inc, with
* an ideal 5 uA sunk from IB, the bias cell's IB2 at tt, 27 C (ip/ota2.spice), in place of the bias
* cell (not drawn).
.param vdd=1.2
IB2 ib2 0 5u
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VCMI vcmi 0 0.2
VOCM vocm 0 {vdd/2}
Vt vt 0 0
Xdut vdda 0 inp inn outp outn cmc ib2 vbcm ota2
* Differential loop: Vin_diff = Vt - Vout_diff, split about VCMI.
Eod vod 0 outp outn 1
Eid vid 0 inp inn 1
Ep inp vcmi vt vod 0.5
En inn vcmi vod vt 0.5
* Output common-mode loop around CMC.
Ecm cmc vbcm vol='(v(outp)+v(outn))/2-v(vocm)'
.include ota1_meas.inc
.end
