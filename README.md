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

Cells (`ip/`): `ota1`, `cmfb1`, `caps1`, `ota2`, `cmfb2`, `tg`, `cmp`, `clkgen`, `ctrl`, `bias`
(the leaf cells that signoff lists) and the levels above them, `integ1`, `integ2` and `tetdrift`
(the top, with the pins of the architecture's pin table). Benches are plain ngspice decks in
`benches/`; the sign-off configuration is `signoff/tetdrift.toml`, which includes the
specification's locked table `signoff/tetdrift.limits.toml`.

## Results

From the sign-off run of commit 856480b: `bash .ci/run` (pytest on `tests/`, then `make test`: the
layout and ota1's merged extraction, then `signoff run` on `signoff/caps1.toml`,
`signoff/cmfb1.toml`, `signoff/ota1.toml` and `signoff/tetdrift.toml`) in a fresh clone with an
empty HOME, CI=true and a copy of the shared folder beside it, on 2026-12-24, on this project's
8-core machine: exit 0, 62:10 elapsed, 417 CPU-minutes (bash's `time`: 415.6 minutes user + 1.5
system; for its first 40 minutes scratch ngspice runs of the same session ran beside it, so its
seconds are high; its iteration counts are not; a second run, of 9433b5b, with nothing beside it:
exit 0, 50:17, 358 CPU-minutes, the same table). caps1, cmfb1 and ota1 are drawn, and every row
simulates their extraction (capacitance only; ota1's with each device's fingers merged,
`scripts/merge_fingers.py`); every other cell from its schematic (signoff still words each row
"met on the schematic", and its notes name the cells simulated from their netlists). "Where" is
the corner of the worst value. The later commits change only docs, comments, `signoff/pending`'s
reasons and the lines `make modulator` prints.

That run ended **SIGNOFF OPEN tetdrift (not signed off)**: the three drawn blocks passed drc, lvs,
pex and their rows (SIGNOFF PASS caps1, SIGNOFF PASS cmfb1, SIGNOFF PASS ota1), the lock and
faults checks passed (6 of 6 planted faults caught), and every row that failed is on
`signoff/pending` (spec: 67 of 71 items passed). Only SIGNOFF PASS is signed off.

What the offset reading gives now (issue 12; reviews D1-D9): the long runs report the
state-corrected mean (the bits of cycles 32-287, which drive x1's updates over the window, plus
x1's change over it / (0.125 V x 256)): 0.250085 / 0.250079 / 0.250074 at 0.25 FS at tt /
ss_cold / ff_hot (a DC gain error of +0.030 to +0.034 %, not traced: `model-gain-error` on
`signoff/pending`), and test mode reads -0.47 to +0.17 uV of offset on the schematic without
mismatch at all six conditions, every bitstream mean 0. The model matches the corrected means to
0.9e-4 to 1.0e-4 FS (`match_exact`, limit 1e-3); the production tester's flow on the model through
`rtl/sinc3.sv` (TM asserted, the flush, 16 valid words: 4,611 cycles, 9.0 ms) reads the model's
offset within 2.9-3.4 uV over 50 readings a corner (limit 20). No long run had a wrong cycle, and
none had to run a segment again for one. The SNDR counts the skipped bins at the band's mean
density (review D4): 84.6 / 84.9 / 84.0 dB (the ideal model 100.1 dB). The sinc3 block's KLayout
DRC is clean after a fill step of the project's own (`flow/fill.py`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| In-band input noise, 1 Hz to 1 kHz, rms, at 125 C: .noise of the extracted first OTA in its integrating-phase network plus switch kT/C | at most 12 | 10.548 | uV | ff_hot temp=125 | 9.5042 | 10.548 | met on the schematic |
| First OTA DC gain at zero differential output, extracted | at least 55 | 76.366 | dB | ss_cold temp=125 | 76.366 | 85.933 | met on the schematic |
| First OTA input offset, sigma, untrimmed, fixed-seed mismatch | at most 1.5 | 0.23659 | mV | tt, sigma of 50 samples | 0.23659 | 0.23659 | met on the schematic |
| Bitstream mean with a 0.25 FS DC input, 256 cycles after 32 cycles of settling, transistor level | at least 0.23, at most 0.27 | 0.24219 | FS | tt | 0.24219 | 0.24219 | met on the schematic |
| Test mode, input shorted to a 0.2 V or 0.6 V common mode: bitstream mean, same window, transistor level | at least -0.012, at most 0.012 | 0 | FS | tt vcm=0.2 | 0 | 0 | met on the schematic |
| SNDR at -6 dBFS in 1 kHz, real-number model with the corner's block parameters | at least 82 | 83.974 | dB | ff_hot | 83.974 | 84.907 | met on the schematic |
| Model against transistors: difference of bitstream means at 0.25 FS, same window | at most 0.01 | 0.0078125 | FS | tt | 0.0078125 | 0.0078125 | met on the schematic |
| Power drawn from the supply and the references while converting, typical corner | at most 650 | 232.28 | uW | tt | 232.28 | 232.28 | met on the schematic |
| In-band input noise, stretch | at most 8 | 10.548 | uV | ff_hot temp=125 | 9.5042 | 10.548 | missed on the schematic (stretch) |
| SNDR at -6 dBFS, stretch | at least 86 | 83.974 | dB | ff_hot | 83.974 | 84.907 | missed on the schematic (stretch) |
| OTA1 DC gain at +-0.2 V per side of differential output (R12), the lower of the two | at least 55 | 48.687 | dB | ss_cold temp=125 | 48.687 | 83.828 | missed on the schematic |
| OTA1 tail device Vsd with the inputs at VCMI (R2) | at least 0.2 | 0.40784 | V | ss_cold temp=0 | 0.40784 | 0.72933 | met on the schematic |
| The OTA benches hold OTA1's input common mode at VCMI, never at VOCM (R2) | at least 0.19, at most 0.21 | 0.2 | V | tt | 0.2 | 0.2 | met on the schematic |
| OTA1 supply current | at most 150 | 136.12 | uA | tt | 136.12 | 136.12 | met on the schematic |
| OTA1 folding sink current over tail current (C4) | at least 1.2 | 1.2611 |  | ff_hot temp=0 | 1.2611 | 1.2681 | met on the schematic |
| OTA1 settling error 400 ns into phase 2, full-scale step with the input's and the DAC's charge adding (C4) | at most 0.0001 | 9.1962e-05 |  | ss_cold | 1.1993e-06 | 9.1962e-05 | met on the schematic |
| OTA1 DC gain at zero output, fast process at 1.08 V and 125 C | at least 55 | 71.925 | dB | ff_hot vdd=1.08 | 71.925 | 71.925 | met on the schematic |
| OTA1 DC gain at +-0.2 V per side, fast process at 1.08 V and 125 C | at least 55 | 46.568 | dB | ff_hot vdd=1.08 | 46.568 | 46.568 | missed on the schematic |
| Bitstream mean at 0.25 FS, fast process at 1.08 V and 125 C, transistor level | at least 0.23, at most 0.27 | 0.24219 | FS | ff_hot vdd=1.08 | 0.24219 | 0.24219 | met on the schematic |
| 1/f noise of one input pair device, 1 Hz-1 kHz, gate-referred (R11 budget 2.8 uV) | at most 2.8 | 2.2442 | uV | ss_cold temp=125 | 2.1176 | 2.2442 | met on the schematic |
| 1/f noise of one nMOS folding sink, referred to OTA1's input (R11 budget 2.2 uV) | at most 2.2 | 1.6268 | uV | ss_cold temp=125 | 1.4493 | 1.6268 | met on the schematic |
| 1/f noise of one pMOS load, referred to OTA1's input (R11 budget 1.4 uV) | at most 1.4 | 1.1263 | uV | ss_cold temp=125 | 1.0473 | 1.1263 | met on the schematic |
| Noise bench self-check: a known source at OTA1's input comes back through the referral and integration (R1) | at least 0.95, at most 1.05 | 1 |  | ff_hot temp=125 | 1 | 1 | met on the schematic |
| IB1 (OTA1's bias) over corners and 0-125 C: the range the OTAs are sized for | at least 5, at most 30 | 7.222 | uA | ss_cold temp=0 | 7.222 | 18.163 | met on the schematic |
| Bias cell supply current, outputs included | at most 40 | 24.859 | uA | tt | 24.859 | 24.859 | met on the schematic |
| IB1 after a 1 us VDD ramp | at least 5, at most 30 | 7.2243 | uA | ss_cold | 7.2243 | 18.179 | met on the schematic |
| IB1 after a 10 ms VDD ramp | at least 5, at most 30 | 7.2243 | uA | ss_cold | 7.2243 | 18.179 | met on the schematic |
| IB1 after the core is held at zero current through the ramp and released | at least 5, at most 30 | 7.2243 | uA | ss_cold | 7.2243 | 18.179 | met on the schematic |
| Non-overlap gap, P1D to P2 and P2D to P1 (and complements), least | at least 3 | 5.393 | ns | ff_hot | 5.393 | 6.96 | met on the schematic |
| Non-overlap gap, largest | at most 20 | 7.308 | ns | ss_cold | 5.489 | 7.308 | met on the schematic |
| Spare time between P below 10 % of VDD and PD leaving 90 % (bottom-plate sampling) | at least 1 | 1.752 | ns | ff_hot | 1.752 | 2.374 | met on the schematic |
| Clock edges, 10-90 %, into the real tg loads plus wiring (C7) | at most 2 | 1.017 | ns | ss_cold | 0.62 | 1.017 | met on the schematic |
| Wrong decisions at +-1 mV and +-200 mV, and Q = 0 while RSTN is low | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Comparator decision time at 1 mV overdrive | at most 10 | 4.456 | ns | ss_cold | 1.013 | 4.456 | met on the schematic |
| DAC selects high only with P2D and the right D (R7), checked on the comparator bench | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Least time from P2D's fall to the next edge of D | at least 1 | 6.174 | ns | ff_hot | 6.174 | 9.444 | met on the schematic |
| DAC selects while P2D is low | at least -0.1, at most 0.1 | 0.0018 | V | ff_hot | 0.001 | 0.0018 | met on the schematic |
| Lowest Cr top plate (summing node) of either integrator: within the rails | at least -0.1 | -0.067 | V | ff_hot | -0.067 | -0.0457 | met on the schematic |
| Highest Cr top plate of either integrator: within the lowest supply | at most 1.08 | 0.5317 | V | ss_cold | 0.4824 | 0.5317 | met on the schematic |
| Reset released only in phase 2, no strobe while it holds, Q = 0 until the first strobe (C2) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| BS changes within 40 ns after CLK rises (pin table) | at most 40 | 14.101 | ns | ss_cold | 8.95 | 14.101 | met on the schematic |
| OTA1 output CM against VOCM, phase ends from release to cycle 8 | at most 30 | 23.831 | mV | ff_hot | 4.1136 | 23.831 | met on the schematic |
| OTA2 output CM against VOCM, phase ends from release to cycle 8 | at most 30 | 26.303 | mV | ff_hot | 21.508 | 26.303 | met on the schematic |
| OTA1 output CM against VOCM from release to cycle 8, each of 10 mismatch samples | at most 30 | 8.9131 | mV | tt sample 10 | 2.2499 | 8.9131 | met on the schematic |
| OTA2 output CM against VOCM from release to cycle 8, each of 10 mismatch samples | at most 30 | 23.6 | mV | tt sample 6 | 19.831 | 23.6 | met on the schematic |
| Bitstream mean at 0.25 FS at the typical corner | at least 0.23, at most 0.27 | 0.24219 | FS | tt | 0.24219 | 0.24219 | met on the schematic |
| OTA2's input CM against VCMI at the end of the 297-cycle run (issue 4, case 1) | at least -30, at most 30 | -18.924 | mV | ff_hot | -18.924 | 1.5685 | met on the schematic |
| Noise referral: integ1 transient with a known +-1 mV source at OTA1's INN gate against the noise bench's (Cs + Cr + Cp_S)/(2 Cs) (C5) | at least 0.98, at most 1.02 | 1.0035 |  | ff_hot temp=125 | 1.001 | 1.0035 | met on the schematic |
| First integrator's input offset in test mode, sigma, switches and charge injection included (architecture's OTA1 budget 0.8 mV) | at most 800 | 223.74 | uV | tt, sigma of 20 samples | 223.74 | 223.74 | met on the schematic |
| Comparator input offset, sigma, mean of the up and down trip points (architecture 10 mV) | at most 10 | 7.5074 | mV | tt, sigma of 50 samples | 7.5074 | 7.5074 | met on the schematic |
| AP and AN against VTST at a phase-1 end in test mode, the larger magnitude (C6) | at most 1 | 0.0015199 | mV | ff_hot vcm=0.2 | 2.96e-06 | 0.0015199 | met on the schematic |
| Newton iterations a simulated cycle, mod_dc (297 cycles) | at most 1500 | 2544 |  | tt | 1979.8 | 2544 | missed on the schematic |
| Newton iterations a simulated cycle, testmode (297 cycles) | at most 1500 | 2735.1 |  | tt vcm=0.2 | 1974.1 | 2735.1 | missed on the schematic |
| Model against transistors: difference of the state-corrected means at 0.25 FS, bits 32-287 with x1 at cycles 32 and 288 (D2) | at most 0.001 | 0.00010222 | FS | ff_hot | 8.602e-05 | 0.00010222 | met on the schematic |
| The corrected mean's alignment on the ideal model: a known DC input plus a known offset returned (D1) | at most 1e-05 | 6.1563e-12 | FS | tt | 6.1563e-12 | 6.1563e-12 | met on the schematic |
| Production reading on the model through rtl/sinc3.sv (TM, flush, 16 valid words): worst error against the model's input offset, its own offset plus 0, +-200 uV, +-2 mV, seeds 1-10 (D1) | at most 20 | 3.3956 | uV | ff_hot | 2.9364 | 3.3956 | met on the schematic |
| SQNR at -6 dBFS of the model with ideal parameters, skipped bins counted at the band's mean density: the loop and the FFT on a known answer (D4) | at least 95 | 100.12 | dB | tt | 100.12 | 100.12 | met on the schematic |
| Cycles whose x1 step does not follow the bit that drives it, mod_dc (cycles 1-288 after release) (D9) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Cycles whose x1 step does not follow the bit that drives it, testmode (D9) | at most 0 | 0 |  | tt vcm=0.2 | 0 | 0 | met on the schematic |
| Cycles whose x1 step does not follow the bit that drives it, the model bench's transistor run of the mod_dc deck (D9) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| sinc3 bench failures against the convolution reference (words, valid, strobe; full-scale, 0.25 FS, TM change and reset cases) (R5) | at most 0 | 0 |  | tt | 0 | 0 | met |
| sinc3 bench cases run to their end: all-ones, all-zeros, random, 0.25 FS, TM change, reset mid-word | at least 6, at most 6 | 6 |  | tt | 6 | 6 | met |
| sinc3 word for an all-ones bitstream: +2^24, which a 25-bit word would wrap (second review, case 3) | at least 1.677722e+07, at most 1.677722e+07 | 1.6777e+07 |  | tt | 1.6777e+07 | 1.6777e+07 | met |
| sinc3 word for an all-zeros bitstream: -2^24 | at least -1.677722e+07, at most -1.677722e+07 | -1.6777e+07 |  | tt | -1.6777e+07 | -1.6777e+07 | met |
| sinc3 after ORFS on ihp-sg13g2: worst setup slack, CLK at 512 kHz (flow/sinc3.sdc) | at least 0 | 584.98 | ns | tt | 584.98 | 584.98 | met |
| sinc3 after ORFS on ihp-sg13g2: worst hold slack | at least 0 | 0.091518 | ns | tt | 0.091518 | 0.091518 | met |
| sinc3 after ORFS: the detailed router's DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| sinc3 after ORFS: the flow's KLayout DRC (platform deck sg13g2_minimal.lydrc) on the final GDS | at most 0 | 0 |  | tt | 0 | 0 | met |
| INN-side (XM2) threshold shift after ten years in the first integrator's test-mode operating point: 50.0 mV within 0.5 % (R10) | at least 49.75, at most 50.25 | 49.993 | mV | tt temp=125 vdd=1.32 | 49.993 | 49.993 | met on the schematic |
| INP-side (XM1) threshold shift after ten years in the same operating point: 55.0 mV within 0.5 % (R10) | at least 54.725, at most 55.275 | 54.991 | mV | tt temp=125 vdd=1.32 | 54.991 | 54.991 | met on the schematic |
| Larger element output at zero stress time, both elements in the integrator (R9) | at most 1 | 2.1114e-10 | uV | tt temp=125 vdd=1.32 | 2.1114e-10 | 2.1114e-10 | met on the schematic |
| Largest element output over device-side Vsg from 0 to -0.6 V at ten years, one element before a pair-sized pMOS (R9) | at most 1 | 0 | uV | tt temp=125 vdd=1.32 | 0 | 0 | met on the schematic |
| First integrator's test-mode offset change after ten years, transistor run against aging/stress_table.csv's row at 1.32 V, 125 C | at least 0.8, at most 1.2 | 1.0186 |  | tt temp=125 vdd=1.32 | 1.0186 | 1.0186 | met on the schematic |

## Commands

| command | what it does |
|---|---|
| `make modulator CORNER=tt VDD=1.2 TEMP=27` | runs the whole transistor-level modulator on the `mod_dc` deck (0.25 FS DC input, 8 reset cycles, 288 after release) at that condition and prints the bitstream mean over cycles 33-288, the state-corrected mean (the bits of cycles 32-287, which drive x1's updates over the window, plus x1's change over it divided by 256 a1, a1 = 0.125 V per FS: reviews D1, D2) with the DC gain error at 0.25 FS it gives, the count of wrong cycles (cycles whose x1 step does not follow the bit that drives it: review D9; 0 in a sound run), the power, the cost (Newton iterations and timepoints a cycle, and how many segments the run took), the elapsed time and the 256 bits. It runs in segments as signoff's runs do (`benches/modseg.py`: 16 cycles a segment, each an ngspice run of its own from the one before's end; a segment that stops is run again at tighter settings). CORNER is any kit process (tt, ss, ff, sf, fs); passives are typical unless RES= or CAP= (typ, wcs, bcs) say otherwise. `python3 scripts/rundeck.py modulator ... --reference` starts at reltol 1e-4, trtol 7 with a 20 ns limit (the accuracy check's reference). |
| `make testmode VCM=0.2,0.4,0.6 TEMP=125` | runs the `testmode` deck (TM = 1, VTST = each VCM, INP/INN held at +-0.0625 V) at each level side by side and prints each bitstream mean, the input-referred offset from the state-corrected mean (`vos_uv`) and the count of wrong cycles. CORNER and VDD are optional as above. |
| `make stress-table` | writes `aging/stress_table.csv` (committed; generator `aging/stress_table.py`): at tt over VDD 1.08-1.32 V (5 points) and 0-125 C (6 points), the first integrator's test-mode offset deck with the aging element (`aging/bti.va`, compiled by OpenVAF) in series with each OTA1 input gate: each input device's Vsg and rate K (mV s^-0.16) and the offset change after ten years, with Vsg_ref in the header. Needs `make layout` first (the extracted ota1); two ngspice runs at a time; 286 s wall, 523 s of ngspice CPU in its first run. |
| `make drift LOG=examples/field.csv` | the drift tool (`tetdrift/`, `python3 -m tetdrift LOG --table aging/stress_table.csv`): the production test's offset reading (the log's first entry) plus the log's supply and temperature, by equivalent stress time per device, into the offset at each entry and at ten years (the logged profile repeated), signed under the table's convention, with the bound abs(Vos0) + abs(dVos) and, where the log holds later readings, a fit of the drift's sign and scale. Out-of-grid, missing and malformed entries follow review R9: a flagged fill or extrapolation, or an error naming the line (exit 2). Its output on the example log is below. |
| `make decimator` | the sinc3 decimator's bench (`rtl/tb_sinc3.sv` on `rtl/sinc3.sv`, Icarus) against a direct-convolution reference: six cases (all ones, all zeros, random, 0.25 FS, TM change and reset mid-word); prints fail_count, cases, full_scale_word (+16777216) and neg_full_scale_word (-16777216); about a second. |
| `make layout` | draws the first integrator's drawn cells, caps1, cmfb1 and ota1 (`layout/integ1.py`, KLayout with the kit's PCells), into `build/layout/` (never committed), then extracts ota1 (`signoff extract signoff/ota1.toml ota1`) and merges each device's fingers into one multi-finger device for simulation (`scripts/merge_fingers.py`, `build/extracted/ota1.merged.spice`). |
| `make test` | the test command: builds the layout, prints `signoff/pending`, runs `signoff run` on `signoff/caps1.toml`, `signoff/cmfb1.toml` and `signoff/ota1.toml` (drc, lvs, pex on each drawn block) and on `signoff/tetdrift.toml` (the specification, on their extraction), and fails on SIGNOFF FAIL. |

`make modulator` and `make testmode` run ngspice directly on the same decks as signoff, with a
few header lines for the condition (`scripts/rundeck.py`), so they also work at corners that
signoff does not list. A bad corner name, a non-number or an empty list is refused with the valid
choices named, and nothing runs; a VDD, TEMP or VCM outside the specification's range runs with a
warning. Each run has its own folder under `build/make/` (a subfolder a segment, and
`segments.txt`, a line a segment) and uses one ngspice thread; see the cost table for its time.

## `make drift` on the example log

`make drift LOG=examples/field.csv` on the committed table (`aging/stress_table.csv`, written again
unchanged by `make stress-table` in a fresh clone of commit 44bb95b: 292 s wall, 516 s of ngspice
CPU), with the drift tool of commit 856480b (review D6: the fill of line 21), run on 2026-12-24:

```
tetdrift drift: log examples/field.csv, table aging/stress_table.csv (corner tt, exponent 0.16, referral g = 1.0026, 1.0018 to 1.0033 over the grid)
sign convention: dvos_10y_mv is the first integrator's input-referred offset after ten years of constant stress at the row's point minus the fresh one, in mV, with vos as benches/integ1_offset.sp reads it (x1 = OUTP - OUTN drift per cycle over the drift per cycle per volt of AP - AN), so a positive dvos moves x1 as a positive AP - AN does; at tt without mismatch it comes from the INP-side device (XM1) shifting 1.1 times the INN-side one
production test offset (line 7): -180.0 uV
 line       time_h   vdd_v  temp_c     dvos_uv  estimate_uv   bound_uv  reading_uv  flags
    7            0     1.2      27       +0.00      -180.00     180.00      -180.0  
    8            2    1.26      85     +355.27      +175.27     535.27              
    9           10       0      30     +828.67      +648.67    1008.67              no stress below 0.5 V
   10           24    1.26      90     +828.67      +648.67    1008.67              
   11           34       0      30     +962.57      +782.57    1142.57              no stress below 0.5 V
   12           48    1.26      95     +962.57      +782.57    1142.57              
   13           58       0      30    +1053.04      +873.04    1233.04              no stress below 0.5 V
   14           72     1.3     110    +1053.04      +873.04    1233.04              
   15           76     1.3     135    +1112.07      +932.07    1292.07              T 135 C above the grid's 125 C: extrapolated with the element's law
   16           78     1.3     110    +1174.81      +994.81    1354.81              
   17           82       0      30    +1210.39     +1030.39    1390.39              no stress below 0.5 V
   18           96    0.95      60    +1210.39     +1030.39    1390.39              VDD 0.95 V outside the grid 1.08-1.32 V: extrapolated with the element's law
   19           98    1.26      90    +1210.50     +1030.50    1390.50              
   20          108       0      30    +1237.03     +1057.03    1417.03              no stress below 0.5 V
   21          120    1.26     125    +1237.03     +1057.03    1417.03              temp_c missing: filled with 125, the highest of the worst grid point's 125 and the neighbouring entries' (line 20's 30, line 22's 30)
   22          130       0      30    +1313.47     +1133.47    1493.47              no stress below 0.5 V
   23          144     1.2      70    +1313.47     +1133.47    1493.47              
   24          720     1.2      70    +1496.31     +1316.31    1676.31              
at ten years (the logged profile of 720 h repeated, 122 periods begun): dvos +3226.57 uV, estimate +3046.57 uV, bound 3406.57 uV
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

Measured in the sign-off run above (`.ci/run` in a fresh clone of 856480b, 8 cores, with scratch
runs beside it for its first 40 minutes) and in a second one, of 9433b5b (856480b and this file's
figures; docs only between them), in a fresh clone with nothing beside it: exit 0, 50:17, the same
spec table, faults 6 of 6, the same iteration counts; its minutes follow the slash. A run's iterations and timepoints a cycle are ngspice's
own counts (`rusage`, over every segment or attempt the run made, stopped ones included, divided
by the cycles simulated, reset included; the figures `iter_per_cycle` and `points_per_cycle`); its
minutes are the sum of ngspice's "Total elapsed time" over its segments or its one log, one
thread, with up to eight runs side by side; the whole CI's from bash's `time` around
`bash .ci/run`. The long runs go in 16-cycle segments (`benches/modseg.py`); "stops" counts the
segments that stopped and were run again at trtol 7. The decimator's flow took about 2.5 minutes
on 2 cores (147 s wall, 224 s CPU in a `signoff sim` run of bb5f57b; 4:10 with the fill step in a
`signoff sim` run of this session).

| run | segments, stops | Newton iterations a cycle | accepted timepoints a cycle | minutes, 856480b / 9433b5b |
|---|---|---|---|---|
| mod_dc at ff_hot | 21, 1 | 2,368 | 355 | 28.5 / 23.0 |
| mod_dc at ff_hot_vdd_1.08 | 20, 0 | 1,935 | 306 | 22.2 / 18.4 |
| mod_dc at ss_cold | 20, 0 | 1,980 | 318 | 24.7 / 20.3 |
| mod_dc at tt | 22, 2 | 2,544 | 384 | 30.6 / 24.4 |
| testmode at ff_hot_vcm_0.2 | 20, 0 | 2,217 | 340 | 27.8 / 22.2 |
| testmode at ff_hot_vcm_0.6 | 20, 0 | 2,173 | 332 | 26.5 / 20.6 |
| testmode at ss_cold_vcm_0.2 | 20, 0 | 1,974 | 320 | 24.5 / 19.8 |
| testmode at ss_cold_vcm_0.6 | 21, 1 | 2,182 | 344 | 26.4 / 21.3 |
| testmode at tt_vcm_0.2 | 22, 2 | 2,735 | 405 | 31.5 / 25.6 |
| testmode at tt_vcm_0.6 | 22, 2 | 2,398 | 375 | 29.3 / 23.1 |
| model (transistor run) at ff_hot | 21, 1 | 2,368 | 355 | 26.8 / 21.4 |
| model (transistor run) at ss_cold | 20, 0 | 1,980 | 318 | 22.7 / 18.9 |
| model (transistor run) at tt | 22, 2 | 2,544 | 384 | 28.2 / 23.1 |
| cm_release at ff_hot / ss_cold / tt | 1 attempt each | 1,985 / 1,836 / 1,961 | 310 / 301 / 311 | 1.4 / 1.3 / 1.3 |
| dac_order at ff_hot / ss_cold / tt | 1 attempt each | 3,311 / 3,112 / 3,233 | 642 / 631 / 644 | 3.3 / 3.0 / 3.3 |
| cm_release, 10 mismatch samples at tt | 1 attempt each | 1,952-2,040 | | 13.3 in all |
| whole CI (`bash .ci/run`) | | | | 62.2 elapsed, 417 CPU-minutes (415.6 user + 1.5 system) / 50.3 elapsed, 358 CPU-minutes (357.2 user + 1.1 system) |

Both are still over their bounds: review C1's 1,500 iterations a cycle (rows `mod_dc_iter`,
`testmode_iter`) and review R13's 200 CPU-minutes (`ci-cost`); all three stand on
`signoff/pending` after six recorded attempts (docs/notes/transient-cost.md). The thirteen long
runs took 350 CPU-minutes together under that load and 282 without it (289 in the run of
a6eb2fc, whose counts were 1,951-2,871 a cycle: the counts are much the same). Attempt 6
(this session) cut the long runs into segments that never pause, after finding that a pause
flipped the comparator's latch (review D9), and tried trtol 100 again: 1,390-1,550 iterations a
cycle in segments that run through, but a wrong cycle at ss_cold and more stops, so the decks stay
at trtol 40. On a 2-core machine this CI would take about 180 minutes (358 CPU-minutes over two cores), over the 120 allowed.

## Documents

- `docs/datasheet.md`: what the IP is, its pins, the results of the sign-off run of 856480b and
  its plots (`docs/plot-*.png`, drawn by `docs/plots/plots.py` from `docs/plots/data/`, each naming
  its run).
- `docs/review.md`: each finding of the design review (R1-R13), each case of issue 4 and each
  finding of the first circuit's review (C1-C7) and of the corners, model and aging landing
  (D1-D9), with the test, run or row that shows it.
- `docs/layout-integ1.png`: caps1 (top left), cmfb1 (top right) and ota1 (below) as `layout/integ1.py` draws them.
- `docs/notes/`: one short note for each design failure met, with its cause and fix.
- `signoff/pending`: what is not met or not built yet.
