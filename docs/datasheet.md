# tetdrift datasheet

tetdrift is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator for IHP SG13G2 (sg13_lv devices, cap_cmim), the front end of a bridge-sensor chip, with
its sinc3 decimator (SystemVerilog), a real-number model of the modulator (SystemVerilog) and an
aging tool that turns a production test's offset reading plus a field log of supply and
temperature into offset drift over life.

| | |
|---|---|
| Architecture | Boser-Wooley, delaying integrators, NTF = (1 - z^-1)^2; input swap (purely differential charge), bottom-plate sampling |
| Clock, oversampling, band | 512 kHz, OSR 256, 1 kHz |
| Full scale | +-0.5 V differential (Cs = Cr = 2 pF per side, VREFP - VREFN = 1.0 V) |
| Supply, temperature | 1.08-1.32 V, 0-125 C |
| Output | BS, one bit a cycle (1 = +FS), changes within 40 ns after CLK rises; sinc3 words of 26 bits every 256 cycles |
| Test mode | TM = 1 feeds VTST to both input paths (INP, INN open): the bitstream reads the modulator's own offset |
| Cells | `ota1`, `cmfb1`, `caps1`, `sw1`, `caps2`, `ota2`, `cmfb2`, `sw2`, `tg`, `cmp`, `clkgen`, `ctrl`, `bias` (`ip/`, hand-written SPICE); top `ip/tetdrift.spice`; drawn (every analog cell of the signal path): `caps1`, `cmfb1`, `ota1`, `sw1`, `sw2`, `caps2`, `cmfb2`, `ota2`, `cmp`, `bias`; the logic (`clkgen`, `ctrl`, their `tg`s) from its schematic |

## Pins

| Pin | Level | Function |
|---|---|---|
| VDD, VSS | 1.08-1.32 V, 0 | supply |
| INP, INN | 0..VDD, +-0.5 V differential | input |
| VTST, TM | 0.2-0.6 V; 0/VDD | test mode: TM = 1 samples VTST on both sides |
| VREFP, VREFN | 1.00 V, 0.00 V | DAC references (ideal in every bench: a reference's noise adds to the input's) |
| VCMI | 0.20 V | OTA input common mode |
| VOCM | VDD/2 | integrator output common mode |
| CLK | 512 kHz, 50 % | master clock; phase 1 while high |
| RSTN | 0/VDD | 0 clears the integrators; released on CLK's fall, at least 8 cycles low |
| BS | 0/VDD | bitstream |

## Results

All figures below come from one sign-off run unless a line says otherwise: `bash .ci/run` in a
fresh clone of commit e05aab6 on 2026-12-25 (8 cores, nothing beside it, exit 0, 45:43,
316 CPU-minutes), which ended **SIGNOFF OPEN** (not signed off): every failing row is on
`signoff/pending`; SIGNOFF PASS for each of the ten drawn blocks (caps1, cmfb1, ota1, sw1, sw2,
caps2, cmfb2, ota2, cmp, bias: drc, lvs, pex and their own rows); 6 of 6 planted faults caught.
The drawn cells are simulated from their extraction (capacitance only); the logic (clkgen, ctrl)
from its schematic. A second run, of 4417062 (tests and docs only after e05aab6): exit 0,
SIGNOFF OPEN, 43:49, 303 CPU-minutes, the same table.

### Headline figures

| | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| Input noise, 1 Hz-1 kHz, 125 C (uV rms) | 8.62 | 8.40 | 8.92 | 12 (stretch 8) |
| OTA1 DC gain at zero output, lowest of 0/27/125 C (dB) | 77.8 | 76.0 | 78.6 | 55 |
| Bitstream mean at 0.25 FS, cycles 33-288 (FS) | 0.2422 | 0.2500 | 0.2578 | 0.23-0.27 |
| State-corrected mean at 0.25 FS (FS) | 0.250073 | 0.250068 | 0.250066 | |
| DC gain error at 0.25 FS, from the corrected mean (%) | +0.029 | +0.027 | +0.026 | |
| Test-mode mean, VTST 0.2 / 0.6 V (FS) | 0.0078 / 0.0000 | 0.0000 / 0.0000 | 0.0000 / 0.0000 | +-0.012 |
| Test-mode offset from the corrected mean, VTST 0.2 / 0.6 V, no mismatch (uV) | +0.34 / -4.60 | -0.68 / -0.19 | -0.27 / +0.09 | |
| Tester's reading on the model, worst error over 50 readings / sigma (uV) | 3.2 / 1.4 | 3.1 / 1.3 | 3.2 / 1.6 | 20 |
| SNDR at -6 dBFS, model, skipped bins at the band's mean density (dB) | 85.40 | 85.93 | 85.46 | 82 (stretch 86) |
| Model against transistors at 0.25 FS: window means / corrected means (FS) | 0.0000 / 4.4e-06 | 0.0078 / 4.1e-07 | 0.0078 / 7.6e-06 | 0.01 / 0.001 |
| Power while converting 0.25 FS (uW) | 241.2 | 155.3 | 481.6 | 650 (tt); project row 300 (tt) |

Noise split at 125 C (the noise bench, `benches/noise.sp`, inside that run: OTA1's in-band noise in
its phase-2 network, its white noise folded by sampling with the noise bandwidth fn of its output
noise, and the switches' kT/C on 2 pF; summed in power):

| uV rms, 1 Hz-1 kHz | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA1 in band (mostly 1/f) | 4.52 | 4.58 | 4.62 |
| OTA1 white, folded | 5.71 | 5.49 | 5.87 |
| switches' kT/C | 4.62 | 4.41 | 4.87 |
| total | 8.62 | 8.40 | 8.92 |
| noise bandwidth fn (MHz) | 16.7 | 14.2 | 18.4 |
| summing-node parasitic Cp_S (fF) | 95.3 | 95.6 | 95.0 |

Schreier figure of merit, FoM = DR + 10 log10(BW / P), from that run's figures at tt: the in-band
noise at -6 dBFS from the model's SNDR, 0.1768 V / 10^(85.40 / 20) = 9.50 uV rms (OTA1's noise
at 125 C, the switches' kT/C and the quantisation noise; the 27 C noise would be lower), so the
dynamic range against a full-scale sine (0.3536 V rms) is DR = 91.4 dB; BW = 1 kHz, P = 241.2 uW
(tt, 27 C, converting 0.25 FS): FoM = 157.6 dB. With the circuit noise alone (8.62 uV): DR
92.3 dB, FoM 158.4 dB.

The offset as the production tester reads it (review D1): TM asserted, which flushes the sinc3
decimator (`rtl/sinc3.sv`), then the mean of the first 16 valid words (each word / 2^24 x 0.5 V):
a record of 4,611 clock cycles, 9.0 ms at 512 kHz. This flow is simulated on the real-number model
with the corner's block parameters and offsets through `rtl/sinc3.sv` (`model/tb_tester.sv`, in
the model bench): over the corner's own offset plus 0, +-200 uV and +-2 mV, seeds 1-10, the
reading stays within 3.2 uV of the model's input offset. The model takes OTA1's in-band noise as
white; its 1/f part (about 4.5 uV of it at tt) does not average down over a record, so a silicon
reading scatters more: about 4 uV rms by the noise bench's figures, an estimate that no run checks.
On transistors, the testmode bench reports the same offset from the state-corrected mean of its
297-cycle run (`vos_uv`): -0.68 to +0.34 uV on the drawn circuit without mismatch, and -4.6 uV
at tt with VTST at 0.6 V. The modulator's offset proper, from the first integrator's test-mode
bench on the drawn cells with mismatch: sigma 196 uV over 20 samples (row `integ1_offset`); OTA1's
own offset sigma 0.170 mV over 50 samples of the extracted cell (row `ota1_offset`, whose
specification row names the schematic; 0.237 mV over the 50 of the sign-off run of 6d80a27, before
issue 13's 1.06 times currents and with the bias cell not yet drawn), so a 50-sample figure is good
to about a third; the drawn comparator's 8.39 mV over 50 samples (row `cmp_offset`, limit 10 mV;
the loop shapes it).

Supply sensitivity of that offset (review D5; `signoff sim` runs of `integ1_offset` at tt,
1.08 and 1.32 V, docs/notes/pair-well-supply.md): +0.14 uV/V with nominal devices; over 10
mismatch samples mean -8.5, sigma 24.7 uV/V, at most 12.1 uV over the whole supply range.

The state-corrected mean (reviews D1, D2) is the bits' mean over the bits that drive the first
integrator's updates in the window (cycles 32-287) plus x1's change over the window divided by
256 a1 (a1 = 0.125 V differential per FS): exact whatever the integrator's state at the window's
ends. Its alignment, checked on the ideal model with a known input and offset, returns them to
6e-12 FS. The DC gain error it shows, +0.026 to +0.029 %, is caps1's wiring: into the joined top
plates Cs is 0.7 fF larger than Cr (`benches/model_caps.sp`, docs/notes/dc-gain-error.md), and the
model takes Cs, Cr and Ci as drawn, so it carries the same error.

Model parameters at each corner (printed by the model bench): OTA1 slew rate 326 / 224 / 341
V/us, settling time constant 27.1 / 41.3 / 33.9 ns, gain at zero output 83.9 / 83.1 / 78.6 dB
(27 C at tt, the corner's temperature elsewhere), input noise 8.62 / 8.40 / 8.92 uV, summing-node
parasitic 95.3 / 95.6 / 95.0 fF (the drawn sw1's wiring included), Cs / Cr - 1 +0.035 / +0.032 /
+0.039 %, VOS1 -0.21 / -0.15 / -0.49 uV, comparator offset 0.149 / 0.098 / 0.250 mV (the drawn
comparator, nominal devices), at tt / ss_cold / ff_hot. The ideal model's SQNR at -6 dBFS:
100.1 dB. The match runs the model without its noise, as the transistor transient has none
(docs/notes/model-match-noise.md); the SNDR runs and the tester's readings keep it.

Aging (tt, 1.32 V, 125 C, ten years): INN-side shift 49.99 mV and INP-side 54.99 mV against the
anchor's 50.0 and 55.0 (the stress table made again for issue 13's OTA1,
docs/notes/stress-table-stale.md); zero shift at zero stress; the stress table's worst point against
a transistor run: ratio 1.024 (limit 0.8-1.2).

Decimator: 0 failures in 6 of 6 cases, all-ones +16777216 and all-zeros -16777216 (26-bit words).
Its ORFS flow on ihp-sg13g2 (2,250 cells, typical Liberty): setup slack 585.0 ns, hold slack 0.092
ns, router DRC 0; the flow's KLayout DRC (platform deck) 0 items on the GDS after the project's
fill step (`flow/fill.py`: Activ, GatPoly and Metal1-5 filler; Activ 37.3 % against the 35 % floor).

Not met, and why (each on `signoff/pending` with its reason): `tetdrift:spec:ota1_gain_swing`,
`tetdrift:spec:ota1_swing_ff_lowv`, `tetdrift:spec:mod_dc_iter`, `tetdrift:spec:testmode_iter` and
`ci-cost`. The stretch rows (noise 8 uV, SNDR 86 dB) are missed after three recorded attempts
(docs/notes/ota1-noise-stretch.md): noise 8.40-8.92 uV sets SNDR at 85.4-85.9 dB.

### Every row

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| In-band input noise, 1 Hz to 1 kHz, rms, at 125 C: .noise of the extracted first OTA in its integrating-phase network plus switch kT/C | at most 12 | 8.9196 | uV | ff_hot temp=125 | 8.3993 | 8.9196 | met |
| First OTA DC gain at zero differential output, extracted | at least 55 | 75.952 | dB | ss_cold temp=125 | 75.952 | 85.835 | met |
| First OTA input offset, sigma, untrimmed, fixed-seed mismatch | at most 1.5 | 0.17025 | mV | tt, sigma of 50 samples | 0.17025 | 0.17025 | met |
| Bitstream mean with a 0.25 FS DC input, 256 cycles after 32 cycles of settling, transistor level | at least 0.23, at most 0.27 | 0.24219 | FS | tt | 0.24219 | 0.25781 | met on the schematic |
| Test mode, input shorted to a 0.2 V or 0.6 V common mode: bitstream mean, same window, transistor level | at least -0.012, at most 0.012 | 0.0078125 | FS | tt vcm=0.2 | 0 | 0.0078125 | met on the schematic |
| SNDR at -6 dBFS in 1 kHz, real-number model with the corner's block parameters | at least 82 | 85.398 | dB | tt | 85.398 | 85.93 | met on the schematic |
| Model against transistors: difference of bitstream means at 0.25 FS, same window | at most 0.01 | 0.0078125 | FS | ss_cold | 0 | 0.0078125 | met on the schematic |
| Power drawn from the supply and the references while converting, typical corner | at most 650 | 241.19 | uW | tt | 241.19 | 241.19 | met on the schematic |
| In-band input noise, stretch | at most 8 | 8.9196 | uV | ff_hot temp=125 | 8.3993 | 8.9196 | missed (stretch) |
| SNDR at -6 dBFS, stretch | at least 86 | 85.398 | dB | tt | 85.398 | 85.93 | missed on the schematic (stretch) |
| OTA1 DC gain at +-0.2 V per side of differential output (R12), the lower of the two | at least 55 | 46.942 | dB | ss_cold temp=125 | 46.942 | 83.567 | missed |
| OTA1 tail device Vsd with the inputs at VCMI (R2) | at least 0.2 | 0.40604 | V | ss_cold temp=0 | 0.40604 | 0.72631 | met |
| The OTA benches hold OTA1's input common mode at VCMI, never at VOCM (R2) | at least 0.19, at most 0.21 | 0.2 | V | tt | 0.2 | 0.2 | met |
| OTA1 supply current | at most 150 | 143.35 | uA | tt | 143.35 | 143.35 | met |
| OTA1 folding sink current over tail current (C4) | at least 1.2 | 1.2613 |  | ff_hot temp=0 | 1.2613 | 1.2682 | met |
| OTA1 settling error 400 ns into phase 2, full-scale step with the input's and the DAC's charge adding (C4) | at most 0.0001 | 6.1884e-05 |  | ss_cold | 3.9914e-07 | 6.1884e-05 | met |
| OTA1 DC gain at zero output, fast process at 1.08 V and 125 C | at least 55 | 70.659 | dB | ff_hot vdd=1.08 | 70.659 | 70.659 | met |
| OTA1 DC gain at +-0.2 V per side, fast process at 1.08 V and 125 C | at least 55 | 45.457 | dB | ff_hot vdd=1.08 | 45.457 | 45.457 | missed |
| Bitstream mean at 0.25 FS, fast process at 1.08 V and 125 C, transistor level | at least 0.23, at most 0.27 | 0.25 | FS | ff_hot vdd=1.08 | 0.25 | 0.25 | met on the schematic |
| 1/f noise of one input pair device, 1 Hz-1 kHz, gate-referred (R11 budget 2.8 uV) | at most 2.8 | 2.2473 | uV | ss_cold temp=125 | 2.122 | 2.2473 | met |
| 1/f noise of one nMOS folding sink, referred to OTA1's input (R11 budget 2.2 uV) | at most 2.2 | 1.6159 | uV | ss_cold temp=125 | 1.4419 | 1.6159 | met |
| 1/f noise of one pMOS load, referred to OTA1's input (R11 budget 1.4 uV) | at most 1.4 | 1.1222 | uV | ss_cold temp=125 | 1.047 | 1.1222 | met |
| Noise bench self-check: a known source at OTA1's input comes back through the referral and integration (R1) | at least 0.95, at most 1.05 | 1 |  | tt temp=125 | 1 | 1 | met |
| IB1 (OTA1's bias) over corners and 0-125 C: the range the OTAs are sized for | at least 5, at most 30 | 7.2156 | uA | ss_cold temp=0 | 7.2156 | 18.151 | met |
| Bias cell supply current, outputs included | at most 40 | 24.852 | uA | tt | 24.852 | 24.852 | met |
| IB1 after a 1 us VDD ramp | at least 5, at most 30 | 7.2243 | uA | ss_cold | 7.2243 | 18.179 | met |
| IB1 after a 10 ms VDD ramp | at least 5, at most 30 | 7.2243 | uA | ss_cold | 7.2243 | 18.179 | met |
| IB1 after the core is held at zero current through the ramp and released | at least 5, at most 30 | 7.2243 | uA | ss_cold | 7.2243 | 18.179 | met |
| Non-overlap gap, P1D to P2 and P2D to P1 (and complements), least | at least 3 | 5.393 | ns | ff_hot | 5.393 | 6.96 | met on the schematic |
| Non-overlap gap, largest | at most 20 | 7.308 | ns | ss_cold | 5.489 | 7.308 | met on the schematic |
| Spare time between P below 10 % of VDD and PD leaving 90 % (bottom-plate sampling) | at least 1 | 1.752 | ns | ff_hot | 1.752 | 2.374 | met on the schematic |
| Clock edges, 10-90 %, into the real tg loads plus wiring (C7) | at most 2 | 1.017 | ns | ss_cold | 0.62 | 1.017 | met on the schematic |
| Wrong decisions at +-1 mV and +-200 mV, and Q = 0 while RSTN is low | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Comparator decision time at 1 mV overdrive | at most 10 | 9.508 | ns | ss_cold | 2.144 | 9.508 | met on the schematic |
| DAC selects high only with P2D and the right D (R7), checked on the comparator bench | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Least time from P2D's fall to the next edge of D | at least 1 | 6.788 | ns | ff_hot | 6.788 | 10.894 | met on the schematic |
| DAC selects while P2D is low | at least -0.1, at most 0.1 | 0.0007 | V | ff_hot | 0.0005 | 0.0007 | met on the schematic |
| Lowest Cr top plate (summing node) of either integrator: within the rails | at least -0.1 | -0.0613 | V | ff_hot | -0.0613 | -0.0414 | met on the schematic |
| Highest Cr top plate of either integrator: within the lowest supply | at most 1.08 | 0.5211 | V | ss_cold | 0.4613 | 0.5211 | met on the schematic |
| Reset released only in phase 2, no strobe while it holds, Q = 0 until the first strobe (C2) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| BS changes within 40 ns after CLK rises (pin table) | at most 40 | 20.86 | ns | ss_cold | 10.549 | 20.86 | met on the schematic |
| OTA1 output CM against VOCM, phase ends from release to cycle 8 | at most 30 | 26.141 | mV | ff_hot | 3.9848 | 26.141 | met on the schematic |
| OTA2 output CM against VOCM, phase ends from release to cycle 8 | at most 30 | 3.3351 | mV | ff_hot | 2.5658 | 3.3351 | met on the schematic |
| OTA1 output CM against VOCM from release to cycle 8, each of 10 mismatch samples | at most 30 | 6.573 | mV | tt sample 1 | 1.9201 | 6.573 | met on the schematic |
| OTA2 output CM against VOCM from release to cycle 8, each of 10 mismatch samples | at most 30 | 6.2792 | mV | tt sample 3 | 1.3112 | 6.2792 | met on the schematic |
| Bitstream mean at 0.25 FS at the typical corner | at least 0.23, at most 0.27 | 0.24219 | FS | tt | 0.24219 | 0.24219 | met on the schematic |
| OTA2's input CM against VCMI at the end of the 297-cycle run (issue 4, case 1) | at least -30, at most 30 | -20.794 | mV | ff_hot | -20.794 | 0.47428 | met on the schematic |
| Noise referral: integ1 transient with a known +-1 mV source at OTA1's INN gate against the noise bench's (Cs + Cr + Cp_S)/(2 Cs) (C5) | at least 0.98, at most 1.02 | 1.0067 |  | ff_hot temp=125 | 1.0037 | 1.0067 | met on the schematic |
| First integrator's input offset in test mode, sigma, switches and charge injection included (architecture's OTA1 budget 0.8 mV) | at most 800 | 195.78 | uV | tt, sigma of 20 samples | 195.78 | 195.78 | met |
| Comparator input offset, sigma, mean of the up and down trip points (architecture 10 mV) | at most 10 | 8.3949 | mV | tt, sigma of 50 samples | 8.3949 | 8.3949 | met |
| AP and AN against VTST at a phase-1 end in test mode, the larger magnitude (C6) | at most 1 | 0.0015129 | mV | ff_hot vcm=0.2 | 2.83e-06 | 0.0015129 | met on the schematic |
| Newton iterations a simulated cycle, mod_dc (297 cycles) | at most 1500 | 2122.8 |  | ff_hot | 1830.4 | 2122.8 | missed on the schematic |
| Newton iterations a simulated cycle, testmode (297 cycles) | at most 1500 | 2039.3 |  | ff_hot vcm=0.6 | 1834.4 | 2039.3 | missed on the schematic |
| Model against transistors: difference of the state-corrected means at 0.25 FS, bits 32-287 with x1 at cycles 32 and 288 (D2) | at most 0.001 | 7.608e-06 | FS | ff_hot | 4.0531e-07 | 7.608e-06 | met on the schematic |
| The corrected mean's alignment on the ideal model: a known DC input plus a known offset returned (D1) | at most 1e-05 | 6.1563e-12 | FS | tt | 6.1563e-12 | 6.1563e-12 | met on the schematic |
| Production reading on the model through rtl/sinc3.sv (TM, flush, 16 valid words): worst error against the model's input offset, its own offset plus 0, +-200 uV, +-2 mV, seeds 1-10 (D1) | at most 20 | 3.2191 | uV | tt | 3.0829 | 3.2191 | met on the schematic |
| SQNR at -6 dBFS of the model with ideal parameters, skipped bins counted at the band's mean density: the loop and the FFT on a known answer (D4) | at least 95 | 100.12 | dB | tt | 100.12 | 100.12 | met on the schematic |
| Cycles whose x1 step does not follow the bit that drives it, mod_dc (cycles 1-288 after release) (D9) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Cycles whose x1 step does not follow the bit that drives it, testmode (D9) | at most 0 | 0 |  | tt vcm=0.2 | 0 | 0 | met on the schematic |
| Cycles whose x1 step does not follow the bit that drives it, the model bench's transistor run of the mod_dc deck (D9) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Power drawn from the supply and the references while converting, typical corner, against issue 13's 300 uW | at most 300 | 241.19 | uW | tt | 241.19 | 241.19 | met on the schematic |
| sinc3 bench failures against the convolution reference (words, valid, strobe; full-scale, 0.25 FS, TM change and reset cases) (R5) | at most 0 | 0 |  | tt | 0 | 0 | met |
| sinc3 bench cases run to their end: all-ones, all-zeros, random, 0.25 FS, TM change, reset mid-word | at least 6, at most 6 | 6 |  | tt | 6 | 6 | met |
| sinc3 word for an all-ones bitstream: +2^24, which a 25-bit word would wrap (second review, case 3) | at least 1.677722e+07, at most 1.677722e+07 | 1.6777e+07 |  | tt | 1.6777e+07 | 1.6777e+07 | met |
| sinc3 word for an all-zeros bitstream: -2^24 | at least -1.677722e+07, at most -1.677722e+07 | -1.6777e+07 |  | tt | -1.6777e+07 | -1.6777e+07 | met |
| sinc3 after ORFS on ihp-sg13g2: worst setup slack, CLK at 512 kHz (flow/sinc3.sdc) | at least 0 | 584.98 | ns | tt | 584.98 | 584.98 | met |
| sinc3 after ORFS on ihp-sg13g2: worst hold slack | at least 0 | 0.091518 | ns | tt | 0.091518 | 0.091518 | met |
| sinc3 after ORFS: the detailed router's DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| sinc3 after ORFS: the flow's KLayout DRC (platform deck sg13g2_minimal.lydrc) on the final GDS | at most 0 | 0 |  | tt | 0 | 0 | met |
| INN-side (XM2) threshold shift after ten years in the first integrator's test-mode operating point: 50.0 mV within 0.5 % (R10) | at least 49.75, at most 50.25 | 49.996 | mV | tt temp=125 vdd=1.32 | 49.996 | 49.996 | met on the schematic |
| INP-side (XM1) threshold shift after ten years in the same operating point: 55.0 mV within 0.5 % (R10) | at least 54.725, at most 55.275 | 54.995 | mV | tt temp=125 vdd=1.32 | 54.995 | 54.995 | met on the schematic |
| Larger element output at zero stress time, both elements in the integrator (R9) | at most 1 | 7.597e-11 | uV | tt temp=125 vdd=1.32 | 7.597e-11 | 7.597e-11 | met on the schematic |
| Largest element output over device-side Vsg from 0 to -0.6 V at ten years, one element before a pair-sized pMOS (R9) | at most 1 | 0 | uV | tt temp=125 vdd=1.32 | 0 | 0 | met on the schematic |
| First integrator's test-mode offset change after ten years, transistor run against aging/stress_table.csv's row at 1.32 V, 125 C | at least 0.8, at most 1.2 | 1.0237 |  | tt temp=125 vdd=1.32 | 1.0237 | 1.0237 | met on the schematic |

The `ota1_offset` row (0.17025 mV) simulates the extracted OTA1 and bias cell, fingers merged, not
the schematic that the specification's row names; the sign-off run of 6d80a27 read 0.23659 mV on
the extracted OTA1, before issue 13's 1.06 times currents.

### Cost

Thirteen 297-cycle whole-modulator runs (mod_dc at four conditions, testmode at six, the model's
match at three), in 16-cycle segments, 1,830-2,123 Newton iterations a cycle and 16-20 minutes
each with up to eight side by side; the whole CI 316 CPU-minutes and 45:43 on 8 cores. The
README's cost table lists each run, beside its count in the sign-off run of 856480b.

## Plots

Each plot names the run that made its data; `docs/plots/plots.py` draws them from
`docs/plots/data/` (copied from that run), `aging/stress_table.csv` and `examples/field.csv`.

- Spectrum of the model at -6 dBFS (2^16 bits, Blackman-Harris), tt block parameters:
  ![spectrum](plot-spectrum.png)
- OTA1's input-referred noise density in its phase-2 network at 125 C, tt (the noise bench's
  .noise inside the model bench's run):
  ![noise density](plot-noise-density.png)
- OTA1's DC gain against its output (extracted, tt, 27 C; the model's gain table). Its phase is
  not plotted: no bench runs OTA1's .ac response yet.
  ![ota1 gain](plot-ota1-gain.png)
- Bitstream mean against a DC input, model with the tt block parameters (mean - input, 256 bits
  after 32 cycles, from a zero state); the transistor points are the sign-off run's mod_dc means
  at 0.25 FS in the table above:
  ![mean vs input](plot-mean-vs-input.png)
- Layout of the first integrator's drawn cells (caps1, cmfb1, ota1; `layout/integ1.py`):
  ![layout](layout-integ1.png)
- The switch networks (sw1, sw2; `layout/switches.py`):
  ![switches](layout-switches.png)
- The second integrator's drawn cells (caps2, cmfb2, ota2; `layout/integ2.py`):
  ![integ2](layout-integ2.png)
- The comparator and the bias cell (cmp, bias; `layout/cmpbias.py`):
  ![cmp and bias](layout-cmpbias.png)
- Stress table (`make stress-table`, tt): the first integrator's offset drift after ten years of
  constant stress at each grid point:
  ![stress table](plot-stress-table.png)
- Drift over the example field log (`make drift LOG=examples/field.csv`):
  ![drift](plot-drift-example.png)
