cmfb2_cm: cmfb2 alone holds CMC at VBCM plus the outputs' common-mode error
* benches/cmfb1_cm.sp for the second integrator's CMFB. The outputs are ideal sources at VOCM +
* 20 mV common mode and +-0.2 V differential; CMC carries 1 pF to VSS in place of OTA2's sink
* gates (2 x 340 um2 against ota1's 2 x 1,500 um2, for which cmfb1_cm takes 4 pF). CMC starts at
* VBCM (.ic with uic: the sense caps start 20 mV off their steady state) and the refresh caps
* charge in the first phase 1. After 100 clock cycles (512 kHz, phases 900 ns wide, 76.6 ns apart)
* CMC should sit at VBCM + 20 mV, the steady state CMC - (OUTP + OUTN)/2 = VBCM - VOCM. Prints the
* error 36 ns before the end of the 100th phase 2 (195.2 us; switch charge injection and extracted
* wiring included), in mV.
.param vdd=1.2 vbcm=0.5 dcm=0.02 tp=1953.125n
VDD vdd 0 {vdd}
VOC vocm 0 {vdd/2}
VBC vbcm 0 {vbcm}
VOP outp 0 {vdd/2 + dcm + 0.1}
VON outn 0 {vdd/2 + dcm - 0.1}
VP1 p1 0 pulse(0 {vdd} 0 1n 1n 900n {tp})
VP1B p1b 0 pulse({vdd} 0 0 1n 1n 900n {tp})
VP2 p2 0 pulse(0 {vdd} {tp/2} 1n 1n 900n {tp})
VP2B p2b 0 pulse({vdd} 0 {tp/2} 1n 1n 900n {tp})
CL cmc 0 1p
Xdut vdd 0 outp outn cmc vocm vbcm p1 p1b p2 p2b cmfb2
.ic v(cmc)={vbcm}
.control
tran 2n 195.3125u uic
meas tran vcmc find v(cmc) at=195.2u
let want = v(vbcm) + (v(outp) + v(outn)) / 2 - v(vocm)
meas tran vwant find want at=195.2u
let err = abs(vcmc - vwant) * 1000
echo "cm_err_mv = $&err"
.endc
.end
