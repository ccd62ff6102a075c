# tetdrift

tetdrift is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator on IHP SG13G2 (sg13_lv devices, cap_cmim), the front end of a bridge-sensor chip:
512 kHz clock, OSR 256 (1 kHz band), full scale +-0.5 V differential, 1.08-1.32 V, 0-125 C,
12 uV rms input noise in band. A test mode shorts the input to a chosen common mode so that a
production tester reads the modulator's own offset through the sinc3 decimator (`rtl/sinc3.sv`);
an aging tool (`aging/`, `tetdrift/`) turns that reading and a field log of supply and temperature
into offset drift over life; a real-number model (`model/`) carries the modulator's behaviour for
system simulation. The circuit is hand-written SPICE, one cell a file in `ip/`; the datasheet is
`docs/datasheet.md`.

```
         TM  VTST                     VREFP VREFN                 VREFP VREFN
          |   |                          |   |                       |   |
 INP -->[test-mode]-->[Cs 2p, input swap]+[Cr 2p DAC]   [Cs2]+[Cr2 DAC]          +-------+
 INN -->[  mux    ]   -> sum1 -> OTA1 + CMFB1 (Ci1) --> sum2 -> OTA2 + CMFB2 (Ci2) -->|StrongARM|--SR--> BS
                             ^ VCMI        ^ VOCM               ^ VCMI  ^ VOCM      +-------+
 CLK --> clkgen: P1 P1D P2 P2D (+ complements)   ctrl: D -> DAC selects, TM, RST   bias: beta multiplier -> IB1, IB2
```

Cells (`ip/`): `ota1`, `cmfb1`, `caps1`, `sw1`, `caps2`, `ota2`, `cmfb2`, `sw2`, `tg`, `cmp`,
`clkgen`, `ctrl`, `bias` (the leaf cells that signoff lists; `sw1` and `sw2` are each integrator's
transmission gates written as their devices, `tg` stays for the logic) and the levels above them,
`integ1`, `integ2` and `tetdrift` (the top, with the pins of the architecture's pin table). Drawn
(KLayout scripts with the kit's PCells, `layout/`): `caps1`, `cmfb1`, `ota1` (`layout/integ1.py`),
`sw1`, `sw2` (`layout/switches.py`), `caps2`, `cmfb2`, `ota2` (`layout/integ2.py`), `cmp`, `bias`
(`layout/cmpbias.py`): every analog cell of the signal path; the logic (`tg` in the clock
generator and the control, `clkgen`, `ctrl`) is simulated from its schematic. Benches are plain ngspice decks in
`benches/`; the sign-off configuration is `signoff/tetdrift.toml`, which includes the
specification's locked table `signoff/tetdrift.limits.toml`.

## Results

From the sign-off run of commit e05aab6: `bash .ci/run` (pytest on `tests/`, then `make test`: the
layout and the merged extractions, then `signoff run` on each drawn cell's configuration,
`signoff/caps1.toml`, `cmfb1`, `ota1`, `sw1`, `sw2`, `caps2`, `cmfb2`, `ota2`, `cmp`, `bias`, and on
`signoff/tetdrift.toml`) in a fresh clone with an empty HOME, CI=true and a copy of the shared
folder beside it, on 2026-12-25, on this project's 8-core machine with nothing beside it: exit 0,
45:43 elapsed, 316 CPU-minutes (GNU time: 313.8 minutes user + 1.9 system). Every analog cell of the
signal path is drawn (caps1, cmfb1, ota1, sw1, sw2, caps2, cmfb2, ota2, cmp, bias), and every row
simulates their extraction (capacitance only; ota1's, sw1's, sw2's, ota2's, cmp's and bias's with
each device's fingers merged, `scripts/merge_fingers.py`); the logic (clkgen, ctrl and their `tg`s)
from its schematic. signoff words many rows "met on the schematic", and its notes name the cells
simulated from their netlists. "Where" is the corner of the worst value.

That run ended **SIGNOFF OPEN tetdrift (not signed off)**: the ten drawn blocks passed drc, lvs, pex
and their own rows (SIGNOFF PASS for each), the lock and faults checks passed (6 of 6 planted faults
caught), and every row that failed is on `signoff/pending` (spec: 68 of 72 items passed). Only
SIGNOFF PASS is signed off.

A second run, of 4417062 (two pytest cases for scripts/merge_fingers.py and docs added after
e05aab6), in a fresh clone the same way: exit 0, SIGNOFF OPEN, 43:49 elapsed, 303 CPU-minutes (301.4
user + 1.8 system), the same spec table (68 of 72 items) and 6 of 6 faults.

The offset reading and the DC figures (issue 12; reviews D1-D9): the long runs report the
state-corrected mean (the bits of cycles 32-287, which drive x1's updates over the window, plus x1's
change over it / (0.125 V x 256)): 0.250073 / 0.250068 / 0.250066 at 0.25 FS at tt / ss_cold /
ff_hot, a DC gain error of +0.026 to +0.029 %, which caps1's wiring explains (Cs 0.7 fF larger than
Cr into the joined top plates, +0.032 to +0.039 % by `benches/model_caps.sp`;
docs/notes/dc-gain-error.md) and which the model carries. Test mode reads -4.60 to +0.34 uV of
offset on the drawn circuit without mismatch at the six conditions. The model matches the corrected
means to 4.1e-07 to 7.6e-06 FS (`match_exact`, limit 1e-3) and the window means to 0.0000 to 0.0078
FS (`model_match`, limit 0.01; the match now runs the model without its noise, as the transistor
transient has none: docs/notes/model-match-noise.md); the production tester's flow on the model
through `rtl/sinc3.sv` (TM asserted, the flush, 16 valid words: 4,611 cycles, 9.0 ms) reads the
model's offset within 3.1-3.2 uV over 50 readings a corner (limit 20). No long run had a wrong
cycle; one segment stopped and ran again at trtol 7 in each of mod_dc at ff_hot and at ff, 1.08 V.
The SNDR counts the skipped bins at the band's mean density (review D4): 85.4 / 85.9 / 85.5 dB (the
ideal model 100.1 dB). Input noise at 125 C: 8.62 / 8.40 / 8.92 uV (issue 13: OTA1's fold taken from
its output noise, its currents 1.06 times; the stretch rows, 8 uV and 86 dB, are missed after three
recorded attempts, docs/notes/ota1-noise-stretch.md). The sinc3 block's KLayout DRC is clean after a
fill step of the project's own (`flow/fill.py`).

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

## Commands

| command | what it does |
|---|---|
| `make modulator CORNER=tt VDD=1.2 TEMP=27` | runs the whole transistor-level modulator on the `mod_dc` deck (0.25 FS DC input, 8 reset cycles, 288 after release) at that condition and prints the bitstream mean over cycles 33-288, the state-corrected mean (the bits of cycles 32-287, which drive x1's updates over the window, plus x1's change over it divided by 256 a1, a1 = 0.125 V per FS: reviews D1, D2) with the DC gain error at 0.25 FS it gives, the count of wrong cycles (cycles whose x1 step does not follow the bit that drives it: review D9; 0 in a sound run), the power, the cost (Newton iterations and timepoints a cycle, and how many segments the run took), the elapsed time and the 256 bits. It runs in segments as signoff's runs do (`benches/modseg.py`: 16 cycles a segment, each an ngspice run of its own from the one before's end; a segment that stops is run again at tighter settings). CORNER is any kit process (tt, ss, ff, sf, fs); passives are typical unless RES= or CAP= (typ, wcs, bcs) say otherwise. `python3 scripts/rundeck.py modulator ... --reference` starts at reltol 1e-4, trtol 7 with a 20 ns limit (the accuracy check's reference). |
| `make testmode VCM=0.2,0.4,0.6 TEMP=125` | runs the `testmode` deck (TM = 1, VTST = each VCM, INP/INN held at +-0.0625 V) at each level side by side and prints each bitstream mean, the input-referred offset from the state-corrected mean (`vos_uv`) and the count of wrong cycles. CORNER and VDD are optional as above. |
| `make stress-table` | writes `aging/stress_table.csv` (committed; generator `aging/stress_table.py`): at tt over VDD 1.08-1.32 V (5 points) and 0-125 C (6 points), the first integrator's test-mode offset deck with the aging element (`aging/bti.va`, compiled by OpenVAF) in series with each OTA1 input gate: each input device's Vsg and rate K (mV s^-0.16) and the offset change after ten years, with Vsg_ref in the header. Needs `make layout` first (the extracted ota1); two ngspice runs at a time; 286 s wall, 523 s of ngspice CPU in its first run. |
| `make drift LOG=examples/field.csv` | the drift tool (`tetdrift/`, `python3 -m tetdrift LOG --table aging/stress_table.csv`): the production test's offset reading (the log's first entry) plus the log's supply and temperature, by equivalent stress time per device, into the offset at each entry and at ten years (the logged profile repeated), signed under the table's convention, with the bound abs(Vos0) + abs(dVos) and, where the log holds later readings, a fit of the drift's sign and scale. Out-of-grid, missing and malformed entries follow review R9: a flagged fill or extrapolation, or an error naming the line (exit 2). Its output on the example log is below. |
| `make decimator` | the sinc3 decimator's bench (`rtl/tb_sinc3.sv` on `rtl/sinc3.sv`, Icarus) against a direct-convolution reference: six cases (all ones, all zeros, random, 0.25 FS, TM change and reset mid-word); prints fail_count, cases, full_scale_word (+16777216) and neg_full_scale_word (-16777216); about a second. |
| `make layout` | draws the drawn cells into `build/layout/` (never committed): caps1, cmfb1 and ota1 (`layout/integ1.py`), sw1 and sw2 (`layout/switches.py`), caps2, cmfb2 and ota2 (`layout/integ2.py`), cmp and bias (`layout/cmpbias.py`), KLayout with the kit's PCells; then extracts ota1, sw1, sw2, ota2, cmp and bias (`signoff extract signoff/<cell>.toml <cell>`) and merges each device's fingers into one multi-finger device for simulation (`scripts/merge_fingers.py`, `build/extracted/<cell>.merged.spice`). |
| `make test` | the test command: builds the layout, prints `signoff/pending`, runs `signoff run` on each drawn cell's own configuration (`signoff/caps1.toml`, `cmfb1`, `ota1`, `sw1`, `sw2`, `caps2`, `cmfb2`, `ota2`, `cmp`, `bias`: drc, lvs, pex and one row on the block alone) and on `signoff/tetdrift.toml` (the specification, on their extraction), and fails on SIGNOFF FAIL. |

`make modulator` and `make testmode` run ngspice directly on the same decks as signoff, with a
few header lines for the condition (`scripts/rundeck.py`), so they also work at corners that
signoff does not list. A bad corner name, a non-number or an empty list is refused with the valid
choices named, and nothing runs; a VDD, TEMP or VCM outside the specification's range runs with a
warning. Each run has its own folder under `build/make/` (a subfolder a segment, and
`segments.txt`, a line a segment) and uses one ngspice thread; see the cost table for its time.

## `make drift` on the example log

`make drift LOG=examples/field.csv` on the committed table (`aging/stress_table.csv`, written by
`make stress-table` on the tree of commit 816818b, after issue 13's OTA1 currents moved Vsg_ref
from 0.4173 to 0.4201 V: 319 s wall, 576 s of ngspice CPU), with the drift tool of that commit,
run on 2026-12-25:

```
tetdrift drift: log examples/field.csv, table aging/stress_table.csv (corner tt, exponent 0.16, referral g = 1.0027, 1.0018 to 1.0034 over the grid)
sign convention: dvos_10y_mv is the first integrator's input-referred offset after ten years of constant stress at the row's point minus the fresh one, in mV, with vos as benches/integ1_offset.sp reads it (x1 = OUTP - OUTN drift per cycle over the drift per cycle per volt of AP - AN), so a positive dvos moves x1 as a positive AP - AN does; at tt without mismatch it comes from the INP-side device (XM1) shifting 1.1 times the INN-side one
production test offset (line 7): -180.0 uV
 line       time_h   vdd_v  temp_c     dvos_uv  estimate_uv   bound_uv  reading_uv  flags
    7            0     1.2      27       +0.00      -180.00     180.00      -180.0  
    8            2    1.26      85     +352.76      +172.76     532.76              
    9           10       0      30     +826.20      +646.20    1006.20              no stress below 0.5 V
   10           24    1.26      90     +826.20      +646.20    1006.20              
   11           34       0      30     +959.94      +779.94    1139.94              no stress below 0.5 V
   12           48    1.26      95     +959.94      +779.94    1139.94              
   13           58       0      30    +1050.41      +870.41    1230.41              no stress below 0.5 V
   14           72     1.3     110    +1050.41      +870.41    1230.41              
   15           76     1.3     135    +1109.76      +929.76    1289.76              T 135 C above the grid's 125 C: extrapolated with the element's law
   16           78     1.3     110    +1173.12      +993.12    1353.12              
   17           82       0      30    +1208.73     +1028.73    1388.73              no stress below 0.5 V
   18           96    0.95      60    +1208.73     +1028.73    1388.73              VDD 0.95 V outside the grid 1.08-1.32 V: extrapolated with the element's law
   19           98    1.26      90    +1208.84     +1028.84    1388.84              
   20          108       0      30    +1235.14     +1055.14    1415.14              no stress below 0.5 V
   21          120    1.26     125    +1235.14     +1055.14    1415.14              temp_c missing: filled with 125, the highest of the worst grid point's 125 and the neighbouring entries' (line 20's 30, line 22's 30)
   22          130       0      30    +1312.24     +1132.24    1492.24              no stress below 0.5 V
   23          144     1.2      70    +1312.24     +1132.24    1492.24              
   24          720     1.2      70    +1492.43     +1312.43    1672.43              
at ten years (the logged profile of 720 h repeated, 122 periods begun): dvos +3218.21 uV, estimate +3038.21 uV, bound 3398.21 uV
flags over the profile: no stress below 0.5 V; T 135 C above the grid's 125 C: extrapolated with the element's law; VDD 0.95 V outside the grid 1.08-1.32 V: extrapolated with the element's law; temp_c missing: filled with 125, the highest of the worst grid point's 125 and the neighbouring entries' (line 20's 30, line 22's 30)
fit: no offset reading after the first, so the estimate keeps the table's sign convention and the bound stands
```

A missing supply is filled with the stress table's worst grid point's (1.32 V); a missing
temperature with the highest of that point's 125 C and the temperatures of the nearest entries
before and after it that log one; both are flagged (review D6). Each entry's supply and temperature
hold until the next entry's time, so the last entry only closes the log: its interval is zero and
its conditions never count, at its own time or in the ten-year repeat of the profile (a log of one
entry is ten years of constant stress at its conditions). Log a last entry at the time the last
conditions end (`python3 -m tetdrift --help` says the same).

The estimate is signed under the table's convention (the INP-side device degrades 1.1 times
faster); a chip whose other device is the faster one drifts the other way, which the bound
covers (review R8). A later offset reading in the log (offset_uv) makes the tool fit the drift's
sign and scale to it.

## Set-up on a fresh machine

The project needs, on PATH: `ngspice` (45, with OSDI), `klayout` (the layout script, with the
kit's PCells), `magic` and `netgen` (signoff's extraction and LVS), `openvaf` (the aging element),
`iverilog` and `vvp` (13; the decimator's bench), `verilator` (the model), `yosys` and `openroad`
with ORFS at `$FLOW_HOME` (the decimator's flow), `make`, `patch`, `python3` (3.11 or newer) with
numpy, pytest and hypothesis, and `signoff`, the machine's sign-off command; and the IHP SG13G2 kit
under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`). `.ci/run` installs the Debian packages it can (make,
patch, python3) and the Python packages (pip), and stops with a clear message when any other tool,
ORFS or the kit is missing. Then:

    git clone <this repository> tetdrift && cd tetdrift
    bash .ci/run            # the CI: pytest on tests/, then make test
    make modulator          # one whole-modulator run at tt

`signoff` is the project's sign-off. Its last line is the verdict: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that every failure is on `signoff/pending`, which lists each unmet
row with its best figure and reason and each part of the specification not built yet; CI passes
on OPEN and fails on SIGNOFF FAIL or ERROR.

## Cost (review R13, C1)

Measured in the sign-off run above (`.ci/run` in a fresh clone of e05aab6, 8 cores, nothing beside
it: every analog cell of the signal path drawn and simulated from its extraction). A run's
iterations and timepoints a cycle are ngspice's own counts (`rusage`, over every segment or attempt
the run made, stopped ones included, divided by the cycles simulated, reset included; the figures
`iter_per_cycle` and `points_per_cycle`); its minutes are the sum of ngspice's "Total elapsed time"
over its segments or its one log, one thread, with up to eight runs side by side; the whole CI's
from GNU time around `bash .ci/run`. The long runs go in 16-cycle segments (`benches/modseg.py`);
"stops" counts the segments that stopped and were run again at trtol 7. The last column is the
same count in the last sign-off run before the cells were drawn (856480b; issue 14 allows 10 %
more): every condition is within it, the largest rise +2 % (mod_dc at ff, 1.08 V). The decimator's
flow took about 2.5 minutes on 2 cores (147 s wall, 224 s CPU in a `signoff sim` run of bb5f57b;
4:10 with the fill step in a `signoff sim` run of an earlier session).

| run | segments, stops | Newton iterations a cycle | accepted timepoints a cycle | minutes | iterations a cycle, 856480b |
|---|---|---|---|---|---|
| mod_dc at ff_hot | 20, 1 | 2,123 | 340 | 19.2 | 2,368 (-10 %) |
| mod_dc at ff_hot_vdd_1.08 | 20, 1 | 1,968 | 322 | 18.5 | 1,935 (+2 %) |
| mod_dc at ss_cold | 19, 0 | 1,830 | 310 | 16.1 | 1,980 (-8 %) |
| mod_dc at tt | 19, 0 | 1,996 | 320 | 17.5 | 2,544 (-22 %) |
| testmode at ff_hot_vcm_0.2 | 19, 0 | 2,021 | 327 | 17.8 | 2,217 (-9 %) |
| testmode at ff_hot_vcm_0.6 | 19, 0 | 2,039 | 326 | 19.6 | 2,173 (-6 %) |
| testmode at ss_cold_vcm_0.2 | 19, 0 | 1,873 | 320 | 16.4 | 1,974 (-5 %) |
| testmode at ss_cold_vcm_0.6 | 19, 0 | 1,834 | 311 | 16.4 | 2,182 (-16 %) |
| testmode at tt_vcm_0.2 | 19, 0 | 2,002 | 324 | 17.9 | 2,735 (-27 %) |
| testmode at tt_vcm_0.6 | 19, 0 | 1,974 | 316 | 17.6 | 2,398 (-18 %) |
| model (transistor run) at ff_hot | 20, 1 | 2,123 | 340 | 19.8 | 2,368 (-10 %) |
| model (transistor run) at ss_cold | 19, 0 | 1,830 | 310 | 17.3 | 1,980 (-8 %) |
| model (transistor run) at tt | 19, 0 | 1,996 | 320 | 19.6 | 2,544 (-22 %) |
| cm_release at ff_hot / ss_cold / tt | 1 attempt each | 1,928 / 1,707 / 1,846 | 304 / 288 / 298 | 1.0 / 1.0 / 1.0 | 1,985 / 1,836 / 1,961 |
| cm_release, 10 mismatch samples at tt | 1 attempt each | 1,809-1,892 | | 10.8 in all | 1,952-2,040 |
| dac_order at ff_hot / ss_cold / tt | 1 attempt each | 3,132 / 3,040 / 3,101 | 620 / 621 / 626 | 2.3 / 2.3 / 2.3 | 3,311 / 3,112 / 3,233 |
| whole CI (`bash .ci/run`) | | | | 45.7 elapsed, 316 CPU-minutes (313.8 user + 1.9 system) | 62.2 elapsed, 417 CPU-minutes (50.3 and 358 with nothing beside it, 9433b5b) |

Both are still over their bounds: review C1's 1,500 iterations a cycle (rows `mod_dc_iter`,
`testmode_iter`) and review R13's 200 CPU-minutes (`ci-cost`); all three stand on
`signoff/pending` after six recorded attempts (docs/notes/transient-cost.md). The thirteen long
runs took 234 CPU-minutes together (282 in the run of 9433b5b). Drawing the cells lowered the
counts (mod_dc at tt 2,544 -> 1,996 a cycle, with no stop where that run had two); no run isolates
why. Attempt 6 (an earlier session) cut the long
runs into segments that never pause, after finding that a pause flipped the comparator's latch
(review D9), and tried trtol 100 again: 1,390-1,550 iterations a cycle in segments that run
through, but a wrong cycle at ss_cold and more stops, so the decks stay at trtol 40. On a 2-core
machine this CI would take about 160 minutes (316 CPU-minutes over two cores), over the 120
allowed.

## Documents

- `docs/datasheet.md`: what the IP is, its pins, the results of the sign-off run of e05aab6 and
  its plots (`docs/plot-*.png`, drawn by `docs/plots/plots.py` from `docs/plots/data/`, each naming
  its run).
- `docs/review.md`: each finding of the design review (R1-R13), each case of issue 4 and each
  finding of the first circuit's review (C1-C7) and of the corners, model and aging landing
  (D1-D9), with the test, run or row that shows it.
- `docs/layout-integ1.png`: caps1 (top left), cmfb1 (top right) and ota1 (below) as `layout/integ1.py` draws them.
- `docs/layout-switches.png`, `docs/layout-integ2.png` (caps2, cmfb2, ota2), `docs/layout-cmpbias.png`
  (cmp, bias): the other drawn cells as their scripts draw them.
- `docs/notes/`: one short note for each design failure met, with its cause and fix.
- `signoff/pending`: what is not met or not built yet.
