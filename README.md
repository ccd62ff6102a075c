# tetdrift

tetdrift is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator on IHP SG13G2 (sg13_lv devices, cap_cmim), the front end of a bridge-sensor chip:
512 kHz clock, OSR 256 (1 kHz band), full scale +-0.5 V differential, 1.08-1.32 V, 0-125 C,
12 uV rms input noise in band. A test mode shorts the input to a chosen common mode so that a
production tester reads the modulator's own offset; later parts of the IP (a sinc3 decimator, a
real-number model and an aging tool) turn that reading and a field log of supply and temperature
into offset drift over life. The circuit is hand-written SPICE, one cell a file in `ip/`.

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

From the sign-off run of commit 439b6c3: `bash .ci/run` (which runs `make test`, that is
`signoff run signoff/tetdrift.toml`, signoff 1.6c) in a fresh clone on 2026-12-23, on this
project's 8-core machine. All figures are on the schematic (no block is drawn yet); "Where" is the
corner of the worst value. That run ended **SIGNOFF FAIL**: the faults check passed (4 of 4 planted
faults caught) and the spec check failed on five project rows and one locked row that
`signoff/pending` did not list yet (ota1_gain_swing, ota1_swing_ff_lowv, flicker_sink,
dac_top_min, cm_release_ota2 and testmode_mean); they are listed there now, with their figures
and reasons, in the commit after that run, which was not run again in this session.
The bitstream mean converts: 0.25 at tt, 0.242 at ss_cold, 0.25 at ff_hot and at ff, 1.08 V,
125 C. Test mode reads 0 or +0.0078 in five of its six runs; the sixth (ss_cold, 0.6 V) stopped
in ngspice and is not measured.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| In-band input noise, 1 Hz to 1 kHz, rms, at 125 C: .noise of the extracted first OTA in its integrating-phase network plus switch kT/C | at most 12 | 10.919 | uV | ff_hot temp=125 | 9.3417 | 10.919 | met on the schematic |
| First OTA DC gain at zero differential output, extracted | at least 55 | 77.528 | dB | ss_cold temp=125 | 77.528 | 85.503 | met on the schematic |
| First OTA input offset, sigma, untrimmed, fixed-seed mismatch | at most 1.5 | 0.32269 | mV | tt, sigma of 50 samples | 0.32269 | 0.32269 | met on the schematic |
| Bitstream mean with a 0.25 FS DC input, 256 cycles after 32 cycles of settling, transistor level | at least 0.23, at most 0.27 | 0.24219 | FS | ss_cold | 0.24219 | 0.25 | met on the schematic |
| Test mode, input shorted to a 0.2 V or 0.6 V common mode: bitstream mean, same window, transistor level | at least -0.012, at most 0.012 |  | FS |  |  |  | not measured |
| SNDR at -6 dBFS in 1 kHz, real-number model with the corner's block parameters | at least 82 |  | dB |  |  |  | not measured |
| Model against transistors: difference of bitstream means at 0.25 FS, same window | at most 0.01 |  | FS |  |  |  | not measured |
| Power drawn from the supply and the references while converting, typical corner | at most 650 | 197.84 | uW | tt | 197.84 | 197.84 | met on the schematic |
| In-band input noise, stretch | at most 8 | 10.919 | uV | ff_hot temp=125 | 9.3417 | 10.919 | missed on the schematic (stretch) |
| SNDR at -6 dBFS, stretch | at least 86 |  | dB |  |  |  | not measured (stretch) |
| OTA1 DC gain at +-0.2 V per side of differential output (R12), the lower of the two | at least 55 | 48.493 | dB | ss_cold temp=125 | 48.493 | 83.693 | missed on the schematic |
| OTA1 tail device Vsd with the inputs at VCMI (R2) | at least 0.2 | 0.3417 | V | ss_cold temp=0 | 0.3417 | 0.61247 | met on the schematic |
| The OTA benches hold OTA1's input common mode at VCMI, never at VOCM (R2) | at least 0.19, at most 0.21 | 0.2 | V | tt | 0.2 | 0.2 | met on the schematic |
| OTA1 supply current | at most 150 | 107.22 | uA | tt | 107.22 | 107.22 | met on the schematic |
| OTA1 DC gain at zero output, fast process at 1.08 V and 125 C | at least 55 | 75.098 | dB | ff_hot vdd=1.08 | 75.098 | 75.098 | met on the schematic |
| OTA1 DC gain at +-0.2 V per side, fast process at 1.08 V and 125 C | at least 55 | 47.816 | dB | ff_hot vdd=1.08 | 47.816 | 47.816 | missed on the schematic |
| Bitstream mean at 0.25 FS, fast process at 1.08 V and 125 C, transistor level | at least 0.23, at most 0.27 | 0.25 | FS | ff_hot vdd=1.08 | 0.25 | 0.25 | met on the schematic |
| 1/f noise of one input pair device, 1 Hz-1 kHz, gate-referred (R11 budget 2.8 uV) | at most 2.8 | 2.4536 | uV | ss_cold temp=125 | 2.2903 | 2.4536 | met |
| 1/f noise of one nMOS folding sink, referred to OTA1's input (R11 budget 2.2 uV) | at most 2.2 | 2.4782 | uV | ss_cold temp=125 | 2.301 | 2.4782 | missed |
| 1/f noise of one pMOS load, referred to OTA1's input (R11 budget 1.4 uV) | at most 1.4 | 1.1758 | uV | ss_cold temp=125 | 1.1111 | 1.1758 | met |
| Noise bench self-check: a known source at OTA1's input comes back through the referral and integration (R1) | at least 0.95, at most 1.05 | 1 |  | ff_hot temp=125 | 1 | 1 | met on the schematic |
| IB1 (OTA1's bias) over corners and 0-125 C: the range the OTAs are sized for | at least 5, at most 30 | 7.2243 | uA | ss_cold temp=0 | 7.2243 | 18.179 | met on the schematic |
| Bias cell supply current, outputs included | at most 40 | 24.866 | uA | tt | 24.866 | 24.866 | met on the schematic |
| IB1 after a 1 us VDD ramp | at least 5, at most 30 | 7.2243 | uA | ss_cold | 7.2243 | 18.179 | met on the schematic |
| IB1 after a 10 ms VDD ramp | at least 5, at most 30 | 7.2243 | uA | ss_cold | 7.2243 | 18.179 | met on the schematic |
| IB1 after the core is held at zero current through the ramp and released | at least 5, at most 30 | 7.2243 | uA | ss_cold | 7.2243 | 18.179 | met on the schematic |
| Non-overlap gap, P1D to P2 and P2D to P1 (and complements), least | at least 3 | 6.322 | ns | tt | 6.322 | 7.353 | met on the schematic |
| Non-overlap gap, largest | at most 20 | 7.389 | ns | ss_cold | 6.353 | 7.389 | met on the schematic |
| Spare time between P below 10 % of VDD and PD leaving 90 % (bottom-plate sampling) | at least 1 | 2.614 | ns | tt | 2.614 | 3.034 | met on the schematic |
| Clock edges, 10-90 %, into 0.5 pF | at most 2 | 0.441 | ns | ss_cold | 0.276 | 0.441 | met on the schematic |
| Wrong decisions at +-1 mV and +-200 mV, and Q = 0 while RSTN is low | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Comparator decision time at 1 mV overdrive | at most 10 | 1.191 | ns | ss_cold | 0.287 | 1.191 | met on the schematic |
| DAC selects high only with P2D and the right D (R7), checked on the comparator bench | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Least time from P2D's fall to the next edge of D | at least 1 | 6.672 | ns | tt | 6.672 | 8.046 | met on the schematic |
| DAC selects while P2D is low | at least -0.1, at most 0.1 | 0.003 | V | ff_hot | 0.0025 | 0.003 | met on the schematic |
| Lowest Cr top plate (summing node) of either integrator: within the rails | at least -0.1 | -0.1259 | V | ff_hot | -0.1259 | -0.0577 | missed on the schematic |
| Highest Cr top plate of either integrator: within the lowest supply | at most 1.08 | 0.5893 | V | ss_cold | 0.5729 | 0.5893 | met on the schematic |
| BS changes within 40 ns after CLK rises (pin table) | at most 40 | 12.929 | ns | ss_cold | 10.722 | 12.929 | met on the schematic |
| OTA1 output CM against VOCM, phase ends from release to cycle 8 | at most 30 | 9.9484 | mV | ss_cold | 2.3039 | 9.9484 | met on the schematic |
| OTA2 output CM against VOCM, phase ends from release to cycle 8 | at most 30 | 49.383 | mV | ss_cold | 25.406 | 49.383 | missed on the schematic |
| Bitstream mean at 0.25 FS at the typical corner | at least 0.23, at most 0.27 | 0.25 | FS | tt | 0.25 | 0.25 | met on the schematic |
| OTA2's input CM against VCMI at the end of the 297-cycle run (issue 4, case 1) | at least -30, at most 30 | 0.7274 | mV | ss_cold | -0.605 | 0.7274 | met on the schematic |

## Commands

| command | what it does |
|---|---|
| `make modulator CORNER=tt VDD=1.2 TEMP=27` | runs the whole transistor-level modulator on the `mod_dc` deck (0.25 FS DC input, 8 reset cycles, 288 after release) at that condition and prints the bitstream mean over cycles 33-288, the power and the elapsed time. CORNER is any kit process (tt, ss, ff, sf, fs); passives are typical unless RES= or CAP= (typ, wcs, bcs) say otherwise. |
| `make testmode VCM=0.2,0.4,0.6 TEMP=125` | runs the `testmode` deck (TM = 1, VTST = each VCM, INP/INN held at +-0.0625 V) at each level side by side and prints each bitstream mean. CORNER and VDD are optional as above. |
| `make stress-table` | coming later (third issue): builds the degradation-rate table over the supply and temperature grid. Today it says so and exits 2. |
| `make drift LOG=field.csv` | coming later (third issue): applies the table to a field log. Today it says so and exits 2. |
| `make test` | the test command: prints `signoff/pending`, runs `signoff run signoff/tetdrift.toml`, and fails on SIGNOFF FAIL. |

`make modulator` and `make testmode` run ngspice directly on the same decks as signoff, with a
few header lines for the condition (`scripts/rundeck.py`), so they also work at corners that
signoff does not list. A bad corner name, a non-number or an empty list is refused with the valid
choices named, and nothing runs; a VDD, TEMP or VCM outside the specification's range runs with a
warning. Each run has its own folder under `build/make/` and uses one ngspice thread; a full
modulator run takes about half an hour (see the cost table).

## Set-up on a fresh machine

The project needs, on PATH: `ngspice` (45, with OSDI), `make`, `patch`, `python3` (3.11 or newer),
and `signoff`, the machine's sign-off command; and the IHP SG13G2 kit under `$PDK_ROOT`
(`$PDK_ROOT/ihp-sg13g2`). `.ci/run` installs the Debian packages it can (make, patch, python3)
and stops with a clear message when ngspice, signoff or the kit is missing. Then:

    git clone <this repository> tetdrift && cd tetdrift
    bash .ci/run            # the CI: unit tests of the command checks, then make test
    make modulator          # one whole-modulator run at tt

`signoff` is the project's sign-off. Its last line is the verdict: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that every failure is on `signoff/pending`, which lists each unmet
row with its best figure and reason and each part of the specification not built yet; CI passes
on OPEN and fails on SIGNOFF FAIL or ERROR.

## Cost (review R13)

Measured in the sign-off run above (commit 439b6c3, `.ci/run` in a fresh clone, 8 cores, eight
simulations side by side). A run's elapsed time is from its folder's start to its log's last
write; its CPU time is the ngspice process's, read from `ps` every 20 s (so up to 20 s short);
the whole CI's are from `/usr/bin/time -v bash .ci/run`.

| run | elapsed | CPU | note |
|---|---|---|---|
| mod_dc at tt (297 cycles) | 2106 s | 2081 s | about 7 s a cycle, signoff's integration settings, 20 ns step limit |
| mod_dc at ss_cold (297 cycles) | 2126 s | 2100 s | |
| mod_dc at ff, 1.08 V, 125 C | 2024 s | 2023 s | ran nearly alone at the end of the run |
| whole CI (`bash .ci/run`) | 71 min 23 s | 343 min (20,561 s user + 41 s system) | over review R13's 200 CPU-minutes: on `signoff/pending` as `ci-cost` |

The user commands, run in a fresh clone of commit 133ac29 on the same machine with four
simulations side by side: `make modulator` printed a mean of +0.2500 FS and 197.8 uW in 1939 s
(1936 s CPU), the same figures as signoff's tt run; `make testmode VCM=0.2,0.4,0.6 TEMP=125`
printed +0.0000 at each level in 1802 s (5351 s CPU for the three runs).

The ten whole-modulator runs (mod_dc at four conditions, testmode at six) are about nine tenths
of the CPU time. Looser integration settings were 1.5-2 times faster but stopped on
'Timestep too small' at clock edges (docs/notes/transient-cost.md).

## Documents

- `docs/review.md`: each finding of the design review (R1-R13) and each case of issue 4, with the
  test, run or row that shows it.
- `docs/notes/`: one short note for each design failure met, with its cause and fix.
- `signoff/pending`: what is not met or not built yet.
