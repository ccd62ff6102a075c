* noise: input-referred noise of the first integrator, 1 Hz-1 kHz (review R1), run at 125 C
* OTA1 (fed by the bias cell) in the phase-2 network of ip/integ1.spice: caps1's Cs and Cr tops at
* the summing nodes SP/SN, joined to the OTA inputs by the P2 top switches; Cs bottoms on the
* swapped inputs, Cr bottoms on the references (D = 1); Ci from each OTA input to the opposite
* output. The switches are integ1's own cell, sw1 (the drawn one where it is drawn), its gates in
* phase 2, so the summing nodes carry their real junction and wiring load. Bench-side, noiseless:
* the output common-mode loop around CMC (a B and an E source), and a DC path from each OTA input to
* VCMI: a 1 MOhm resistor with noisy=0. Why this value: the OTA input nodes also take noise currents
* (leakage shot noise of the pair and the switch junctions, nA at 125 C). Referred to VNS through
* the continuous-time integrator (i / (w C)) they read 17 uV/rtHz at 1 Hz with a 1e12 H inductor as
* the DC path, and about 2.5 uV/rtHz flat with 100 MOhm (which also moved the input common mode by
* 0.2 V and failed the .op at tt and ff_hot). In the modulator such a current moves the input by
* only i / (2 Cs fs), about 25 pV/rtHz for 2 nA. 1 MOhm leaves an estimated i x R = 25 nV/rtHz of
* this artefact in vn_ota (conservative, not separated out) and shifts the inputs by a few mV; the
* OTA's own voltage noise referred to VNS does not depend on it. The path's corner with the node's
* 25 pF is near 6 kHz, so H(0) for f_n is read at 100 kHz.
* Figures (uV rms unless named otherwise):
*   vn_ota_uv  : .noise input-referred to VNS, a 0 V source in series with OTA1's INN gate, so it
*                is the OTA's own input noise (and the network's, referred there) in its real
*                load; integrated 1 Hz-1 kHz, times referral.
*   referral   : (Cs + Cr + Cp_S) / (2 Cs): only the switched capacitors' charge carries the OTA's
*                noise into Ci each cycle, the input moves 2 Cs Vin (input swap). Cs, Cr, Cp_S are
*                measured by .ac in this deck on copies of caps1 and of the SP switches (below).
*   vn_fold_uv : OTA white noise folded by sampling. What Ci holds at the end of phase 2, the
*                differential voltage across the two Ci, (OUTP - GN) - (OUTN - GP), has a noise
*                variance sigma^2 = integral of its output noise PSD (.noise on that voltage, every
*                device's noise through its own transfer), from 100 kHz to 1 GHz, plus the PSD at
*                100 kHz taken flat below. Sampled at fs this variance spreads flat over 0..fs/2:
*                PSD 2 sigma^2 / fs, and over the 1 Hz-1 kHz band, back at the OTA input:
*                  vn_fold = sqrt(2 sigma^2 / fs * 999 Hz) / |H(0)| * referral
*                          = en_white * sqrt(2 f_n / fs) * sqrt(999 Hz) * referral,
*                |H(0)| the transfer from VNS to that voltage at 100 kHz, en_white the
*                input-referred spectrum at 100 kHz (above the 1/f corner), and
*                f_n = sigma^2 / (en_white |H(0)|)^2 the noise's bandwidth (fn_mhz). (The band's
*                own white part is also inside vn_ota, and the switches' phase-2 noise also inside
*                vn_ktc: counted twice, conservative.) Not from the transfer of VNS itself:
*                VNS, in series with the pair's gate, also drives the pair's gate capacitance
*                (about 5.5 pF), which the devices' channel noise (a drain current) does not;
*                above the loop's bandwidth that path holds |H|^2 near 1 % of |H(0)|^2 up to
*                1 GHz and doubled f_n (22.7 against 14.1 MHz at ss_cold; an AC current at the
*                pair's drain gives 11.2 MHz; issue 13, docs/notes/ota1-settling-slew.md).
*                That transfer's bandwidth is still printed, fn_gate_mhz.
*   vn_ktc_uv  : kT/C of the first integrator with the input swap, sqrt(k T (Cs + Cr) / (Cs^2 OSR)),
*                Cs and Cr as measured, T the simulation's temperature.
*   vn_uv      : rss of the three.
*   selfcheck_ratio : a second .noise run adds a known flat source (an ideal E source in series
*                with the same gate, copying the open-circuit noise of a 45.5 MOhm resistor,
*                sqrt(4 k T R)); the added power, integrated and referred as above, divided by
*                the known value sqrt(4 k T R) * sqrt(999 Hz) * referral. About 1.0.
* Also printed: cs_pf, cr_pf, cps_ff, en_white_nv (nV/rtHz), fn_mhz, fn_gate_mhz, vod_dc_mv (differential
* output at the operating point), vin_cm_v (OTA input common mode), vout_cm_v, vin1_ng_uv
* (ngspice's inoise_total of run 1, unreferred, for comparison), and the raw meas values in F.
* Not included here: second integrator, comparator and reference noise (architecture: < 1 uV).
.param vdd=1.2
.param vcmi=0.2
.param osr=256
.param fs=512k
VDD vdd 0 {vdd}
VCMI vcmi 0 {vcmi}
VOCM vocm 0 {vdd/2}
VREFP vrefp 0 1.0
VREFN vrefn 0 0
VAP ap 0 {vdd/2}
VAN an 0 {vdd/2}
* --- bias and OTA1 ---
XB vdd 0 ib1 ib2 bias
XL2 ib2 ib2 vdd vdd sg13_lv_pmos w=5u l=1u ng=1 m=1
XOTA vdd 0 gp gnx outp outn cmc ib1 vbcm ota1
* .noise input: VNS in series with the INN gate; ESELF (gain 0 in run 1, set to 1 by `alter` for
* the self-check run) adds the known source.
VNS gm gn dc 0 ac 1
* What Ci holds, for the fold's .noise: v(h1, h2) = (OUTP - GN) - (OUTN - GP), noiseless E sources.
* (Placed after the switches, these two made ngspice 45's .noise on v(h1, h2) stop with "Internal
* Error: incomplete CKTunsetup()" in scratch runs; here, beside VNS, it runs.)
EH1 h1 0 outp gn 1
EH2 h2 0 outn gp 1
ESELF gnx gm xk 0 0
RK xk 0 45.5meg
* --- caps1 in the phase-2 network (T = top plate) ---
* ports: CSPT CSPB CSNT CSNB CRPT CRPB CRNT CRNB CIPT CIPB CINT CINB
XCAP sp cspb sn csnb sp crpb sn crnb gn outp gp outn 0 caps1
* --- sw1, the first integrator's switch network (ip/sw1.spice, drawn), gates in phase 2 with
* D = 1: on P2 and P2D (top plates to the OTA inputs, Cs bottoms on the swapped inputs) and DP (Cr
* bottoms on the references); off P1, P1D, DN, SH and RST (phase 1, the other DAC select, reset).
* Its CMC and VBCM ports sit on the bench's CMC source and OTA1's VBCM (the CMC pin is off).
XSW vdd 0 ap an vrefp vrefn vcmi vocm 0 vdd 0 vdd vdd 0 vdd 0
+ vdd 0 0 vdd 0 vdd 0 vdd sp sn cspb csnb crpb crnb gp gn outp outn cmc vbcm sw1
* --- bench-side, noiseless: input DC path and output CM loop ---
RDCP gp vcmi 1meg noisy=0
RDCN gn vcmi 1meg noisy=0
* CMC = VBCM + 20 (output CM - VOCM), limited to +-0.3 V around VBCM: an unlimited E source let
* the first .op settle with CMC at -10 V and both outputs at 0.05 V (gate leakage holding them).
BOCM ocm 0 v = (v(outp) + v(outn)) / 2
BCMC cmc 0 v = v(vbcm) + 0.3 * tanh(20 * (v(ocm) - v(vocm)) / 0.3)
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
* --- capacitance measurement (.ac, separate copies, all AC sources in phase) ---
* VMSP drives the tops of a caps1 copy's Cs+ and Cr+ and node SP of a copy of sw1 in phase 2: its
* XT1P off, its XT2P on with the far side GN driven in phase by VMGN (so it carries no current),
* every other node of the copy at VCMI's DC level, so the drawn wiring's coupling to SP counts in
* Cp_S (benches/referral.py reads it the same way). VMCSB and VMCRB are ammeters in the Cs and Cr
* bottoms: Cs, Cr = their currents / w; Cp_S = the rest of VMSP's.
VMSP msp 0 dc {vcmi} ac 1
VMGN mgn 0 dc {vcmi} ac 1
VMCSB mcsb an 0
VMCRB mcrb vrefp 0
XCAPM msp mcsb vcmi vcmi msp mcrb vcmi vcmi vcmi vcmi vcmi vcmi 0 caps1
XSWM vdd 0 vcmi vcmi vcmi vcmi vcmi vcmi 0 vdd 0 vdd vdd 0 vdd 0
+ vdd 0 0 vdd 0 vdd 0 vdd msp vcmi vcmi vcmi vcmi vcmi vcmi mgn vcmi vcmi vcmi vcmi sw1
.control
save all
op
let vod_dc_mv = (v(outp) - v(outn)) * 1e3
let vin_cm_v = (v(gp) + v(gnx)) / 2
let vout_cm_v = (v(outp) + v(outn)) / 2
print vod_dc_mv vin_cm_v vout_cm_v
* scalars pass between analyses as control variables (set), since each analysis has its own plot
let tk = $temp + 273.15
set tk_s = $&tk
* .ac: capacitances at 1 kHz, and the closed loop's noise bandwidth. H is the transfer from VNS
* to what Ci holds at the end of phase 2: the differential voltage across the two Ci,
* (OUTP - GN) - (OUTN - GP). (OUTP - OUTN) is not used: above the loop's bandwidth VNS reaches
* the outputs through the gate capacitance and |OUTP - OUTN| returns to about 1 up to 1 GHz,
* which Ci does not hold.) H(0) is taken at 100 kHz, in the flat band above the DC path's corner.
ac dec 40 10 1g
let w = 2 * pi * frequency
* Each capacitance from the current's quadrature part, |Im I| / w: the magnitude would also count
* the off switches' and junctions' leakage conductance on SP, which at 125 C read as about 105 fF
* of Cp_S at ff_hot (benches/referral.py's check, docs/notes/noise-referral-leakage.md).
let cs_v = abs(imag(vmcsb#branch)) / w
let cr_v = abs(imag(vmcrb#branch)) / w
let ct_v = abs(imag(vmsp#branch)) / w
let h2 = mag(v(outp) - v(gn) - v(outn) + v(gp))^2
meas ac cs_f find cs_v at=1k
meas ac cr_f find cr_v at=1k
meas ac ct_f find ct_v at=1k
meas ac h0sq find h2 at=100k
* Below the DC path's corner the inputs see 1 MOhm instead of the capacitors and |H| climbs to the
* open-loop gain, which the switched network never has: the integral runs from 100 kHz, and the
* band below is counted flat at |H(0)|^2 (f_n = integral / H(0)^2 + 100 kHz).
meas ac h2int integ h2 from=100k to=1g
let cs = cs_f
let cr = cr_f
let cps = ct_f - cs_f - cr_f
let referral = (cs + cr + cps) / (2 * cs)
let fn_gate = h2int / h0sq + 100e3
let cs_pf = cs * 1e12
let cr_pf = cr * 1e12
let cps_ff = cps * 1e15
let fn_gate_mhz = fn_gate / 1e6
print cs_pf cr_pf cps_ff referral fn_gate_mhz
set cs_s = $&cs
set cr_s = $&cr
set ref_s = $&referral
* .noise run 1: the circuit's own noise, referred to VNS, integrated 1 Hz-1 kHz (inoise_total)
noise v(outp, outn) VNS dec 20 1 1k
let vin1_ng = inoise_total
set vin1ng_s = $&vin1_ng
* integrated here by trapezoids on the 20-a-decade grid (ngspice's own inoise_total, printed as
* vin1_ng_uv, fits a power law between points and read 6 % high in the self-check)
setplot noise1
* the OTA's input-referred density, 1 Hz-1 kHz, for the datasheet's plot (frequency, V/rtHz)
wrdata noise_density.txt inoise_spectrum
let p1 = inoise_spectrum^2
let np = length(frequency)
set nb = $&np
let nb = np - 1
let nc = np - 2
set nb = $&nb
set nc = $&nc
let df1 = frequency[1,$nb] - frequency[0,$nc]
let pm1 = (p1[1,$nb] + p1[0,$nc]) / 2
let vin1 = sqrt(mean(df1 * pm1) * nb)
set vin1_s = $&vin1
* white level at 100 kHz (one point)
* (plots so far: op1, ac1, noise1 and noise2 of the 1 Hz-1 kHz run; this run makes noise3, its
* one-point spectrum, and no totals plot)
noise v(outp, outn) VNS dec 1 100k 100k
setplot noise3
let enw = inoise_spectrum
set enw_s = $&enw
* .noise run 2: self-check with the known source (45.5 MOhm: sqrt(4 k T R) = 1 uV/rtHz at 125 C)
alter eself gain=1
noise v(outp, outn) VNS dec 20 1 1k
* (plots: the one-point run above made only noise3; this run makes noise4, its spectrum, and
* noise5, its totals)
setplot noise4
let p2 = inoise_spectrum^2
let df2 = frequency[1,$nb] - frequency[0,$nc]
let pm2 = (p2[1,$nb] + p2[0,$nc]) / 2
let vin2 = sqrt(mean(df2 * pm2) * $nb)
let kb = 1.380649e-23
let vin1_ng_uv = $vin1ng_s * 1e6
print vin1_ng_uv
let added = sqrt(vin2^2 - $vin1_s^2)
let known = sqrt(4 * kb * $tk_s * 45.5e6) * sqrt(999)
let selfcheck_ratio = added / known
print selfcheck_ratio
* .noise run 3: the fold, on what Ci holds, 100 kHz-1 GHz, the self-check source off again
* (plots: noise6, its spectrum, and noise7, its totals)
alter eself gain=0
noise v(h1, h2) VNS dec 40 100k 1g
setplot noise6
let pf = onoise_spectrum^2
let nf = length(frequency)
let nf1 = nf - 1
let nf2 = nf - 2
set nf1 = $&nf1
set nf2 = $&nf2
let dff = frequency[1,$nf1] - frequency[0,$nf2]
let pmf = (pf[1,$nf1] + pf[0,$nf2]) / 2
let sig2 = mean(dff * pmf) * $nf1 + pf[0] * 100e3
let h0f = onoise_spectrum[0] / inoise_spectrum[0]
let fn = sig2 / (inoise_spectrum[0] * h0f)^2
let fn_mhz = fn / 1e6
let kb = 1.380649e-23
let tk = $tk_s
let cs = $cs_s
let cr = $cr_s
let referral = $ref_s
let en_white_nv = $enw_s * 1e9
let vn_ota_uv = $vin1_s * referral * 1e6
let vn_fold_uv = $enw_s * sqrt(2 * fn / 512e3) * sqrt(999) * referral * 1e6
let vn_ktc_uv = sqrt(kb * tk * (cs + cr) / (cs^2 * 256)) * 1e6
let vn_uv = sqrt(vn_ota_uv^2 + vn_fold_uv^2 + vn_ktc_uv^2)
print fn_mhz en_white_nv vn_ota_uv vn_fold_uv vn_ktc_uv vn_uv
.endc
.end
