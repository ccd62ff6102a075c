* bias_ib: operating point of the bias cell loaded by the OTAs' own bias diodes (review C7)
* IB1 and IB2 sink their currents from the IB pins of ota1 and ota2 themselves (each cell's
* diode-connected pMOS, as the cells have it), so the output devices see the drain level and the
* channel-length modulation they have in the modulator. Each OTA sits in the loop of ota1_offset:
* unity differential feedback around VCMI (zero differential output) and a bench-side output
* common-mode loop around CMC (an SC CMFB has no DC operating point). The OTAs run from their own
* supply VDDA, so VDD carries the bias cell's core and start-up current alone.
* Prints ib1_ua, ib2_ua (the currents the outputs sink, through 0 V sources), itot_ua (all the
* current the bias cell draws from the supply: core, start-up and both outputs, which flow from
* VDDA through the OTAs' diodes), vib1_v, vib2_v (the IB pins' levels), vn_v and su_v (the core's
* gate and the start-up node). signoff runs it at 0, 27 and 125 C at each corner. The start-up is
* checked separately by benches/bias_start.sp (a failed .op would silently fall back to a
* transient one; the start-up node is printed to see it).
.param vdd=1.2
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VCMI vcmi 0 0.2
VOCM vocm 0 {vdd/2}
XB vdd 0 ib1 ib2 bias
* 0 V sources: current from each OTA's IB pin into the bias cell's output
VM1 ib1o ib1 0
VM2 ib2o ib2 0
* OTA1 and its loop
X1 vdda 0 inp1 inn1 outp1 outn1 cmc1 ib1o vbcm1 ota1
Eod1 vod1 0 outp1 outn1 1
Ep1 inp1 vcmi vod1 0 -0.5
En1 inn1 vcmi vod1 0 0.5
Ecm1 cmc1 vbcm1 vol='(v(outp1)+v(outn1))/2-v(vocm)'
* OTA2 and its loop
X2 vdda 0 inp2 inn2 outp2 outn2 cmc2 ib2o vbcm2 ota2
Eod2 vod2 0 outp2 outn2 1
Ep2 inp2 vcmi vod2 0 -0.5
En2 inn2 vcmi vod2 0 0.5
Ecm2 cmc2 vbcm2 vol='(v(outp2)+v(outn2))/2-v(vocm)'
.control
op
let ib1_ua = i(VM1) * 1e6
let ib2_ua = i(VM2) * 1e6
let itot_ua = (-i(VDD) + i(VM1) + i(VM2)) * 1e6
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "itot_ua = $&itot_ua"
let vib1_v = v(ib1)
let vib2_v = v(ib2)
let vn_v = v(xb.vn)
let su_v = v(xb.su)
echo "vib1_v = $&vib1_v"
echo "vib2_v = $&vib2_v"
echo "vn_v = $&vn_v"
echo "su_v = $&su_v"
.endc
.end
