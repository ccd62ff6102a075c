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

From the sign-off run of commit caaf7e6: `bash .ci/run` (which runs `make test`: the layout, then
`signoff run` on `signoff/caps1.toml`, `signoff/cmfb1.toml` and `signoff/tetdrift.toml`) in a
fresh clone with an empty HOME and a copy of the shared folder beside it, on 2026-12-23, on this
project's 8-core machine (with one `make modulator` run from another clone beside it for part of
the time): 1:29:42 elapsed, 493 CPU-minutes (29,519 s user + 82 s system). caps1 and cmfb1 are
drawn and simulated from their extraction (capacitance only); every other cell from its schematic
("met on the schematic"). "Where" is the corner of the worst value.

That run ended **SIGNOFF OPEN tetdrift (not signed off)**: both drawn blocks passed drc, lvs, pex
and their rows (SIGNOFF PASS caps1, SIGNOFF PASS cmfb1), the lock and faults checks passed (4 of 4
planted faults caught), and every row that failed is on `signoff/pending` (spec: 44 of 51 items
passed). Only SIGNOFF PASS is signed off.

All ten long whole-modulator runs completed, in segments (`benches/modseg.py`): nine in one
piece, testmode at ss_cold, 0.6 V in two (it stopped at 420.9 us and went on from the checkpoint
at 414.6 us). The bitstream mean is 0.242 at every corner and at ff, 1.08 V, 125 C; test mode
reads 0 in all six runs.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| In-band input noise, 1 Hz to 1 kHz, rms, at 125 C: .noise of the extracted first OTA in its integrating-phase network plus switch kT/C | at most 12 | 10.67 | uV | ff_hot temp=125 | 9.5443 | 10.67 | met on the schematic |
| First OTA DC gain at zero differential output, extracted | at least 55 | 76.46 | dB | ss_cold temp=125 | 76.46 | 85.943 | met on the schematic |
| First OTA input offset, sigma, untrimmed, fixed-seed mismatch | at most 1.5 | 0.20695 | mV | tt, sigma of 50 samples | 0.20695 | 0.20695 | met on the schematic |
| Bitstream mean with a 0.25 FS DC input, 256 cycles after 32 cycles of settling, transistor level | at least 0.23, at most 0.27 | 0.24219 | FS | tt | 0.24219 | 0.24219 | met on the schematic |
| Test mode, input shorted to a 0.2 V or 0.6 V common mode: bitstream mean, same window, transistor level | at least -0.012, at most 0.012 | 0 | FS | tt vcm=0.2 | 0 | 0 | met on the schematic |
| SNDR at -6 dBFS in 1 kHz, real-number model with the corner's block parameters | at least 82 |  | dB |  |  |  | not measured |
| Model against transistors: difference of bitstream means at 0.25 FS, same window | at most 0.01 |  | FS |  |  |  | not measured |
| Power drawn from the supply and the references while converting, typical corner | at most 650 | 232.32 | uW | tt | 232.32 | 232.32 | met on the schematic |
| In-band input noise, stretch | at most 8 | 10.67 | uV | ff_hot temp=125 | 9.5443 | 10.67 | missed on the schematic (stretch) |
| SNDR at -6 dBFS, stretch | at least 86 |  | dB |  |  |  | not measured (stretch) |
| OTA1 DC gain at +-0.2 V per side of differential output (R12), the lower of the two | at least 55 | 48.596 | dB | ss_cold temp=125 | 48.596 | 83.876 | missed on the schematic |
| OTA1 tail device Vsd with the inputs at VCMI (R2) | at least 0.2 | 0.40777 | V | ss_cold temp=0 | 0.40777 | 0.72922 | met on the schematic |
| The OTA benches hold OTA1's input common mode at VCMI, never at VOCM (R2) | at least 0.19, at most 0.21 | 0.2 | V | tt | 0.2 | 0.2 | met on the schematic |
| OTA1 supply current | at most 150 | 136.09 | uA | tt | 136.09 | 136.09 | met on the schematic |
| OTA1 folding sink current over tail current (C4) | at least 1.2 | 1.2601 |  | ff_hot temp=0 | 1.2601 | 1.2673 | met on the schematic |
| OTA1 settling error 400 ns into phase 2, full-scale step with the input's and the DAC's charge adding (C4) | at most 0.0001 | 9.1966e-05 |  | ss_cold | 1.9989e-06 | 9.1966e-05 | met on the schematic |
| OTA1 DC gain at zero output, fast process at 1.08 V and 125 C | at least 55 | 72.116 | dB | ff_hot vdd=1.08 | 72.116 | 72.116 | met on the schematic |
| OTA1 DC gain at +-0.2 V per side, fast process at 1.08 V and 125 C | at least 55 | 46.752 | dB | ff_hot vdd=1.08 | 46.752 | 46.752 | missed on the schematic |
| Bitstream mean at 0.25 FS, fast process at 1.08 V and 125 C, transistor level | at least 0.23, at most 0.27 | 0.24219 | FS | ff_hot vdd=1.08 | 0.24219 | 0.24219 | met on the schematic |
| 1/f noise of one input pair device, 1 Hz-1 kHz, gate-referred (R11 budget 2.8 uV) | at most 2.8 | 2.2452 | uV | ss_cold temp=125 | 2.1186 | 2.2452 | met on the schematic |
| 1/f noise of one nMOS folding sink, referred to OTA1's input (R11 budget 2.2 uV) | at most 2.2 | 1.6275 | uV | ss_cold temp=125 | 1.4499 | 1.6275 | met on the schematic |
| 1/f noise of one pMOS load, referred to OTA1's input (R11 budget 1.4 uV) | at most 1.4 | 1.1253 | uV | ss_cold temp=125 | 1.0464 | 1.1253 | met on the schematic |
| Noise bench self-check: a known source at OTA1's input comes back through the referral and integration (R1) | at least 0.95, at most 1.05 | 1 |  | tt temp=125 | 1 | 1 | met on the schematic |
| IB1 (OTA1's bias) over corners and 0-125 C: the range the OTAs are sized for | at least 5, at most 30 | 7.222 | uA | ss_cold temp=0 | 7.222 | 18.163 | met on the schematic |
| Bias cell supply current, outputs included | at most 40 | 24.859 | uA | tt | 24.859 | 24.859 | met on the schematic |
| IB1 after a 1 us VDD ramp | at least 5, at most 30 | 7.2243 | uA | ss_cold | 7.2243 | 18.179 | met on the schematic |
| IB1 after a 10 ms VDD ramp | at least 5, at most 30 | 7.2243 | uA | ss_cold | 7.2243 | 18.179 | met on the schematic |
| IB1 after the core is held at zero current through the ramp and released | at least 5, at most 30 | 7.2243 | uA | ss_cold | 7.2243 | 18.179 | met on the schematic |
| Non-overlap gap, P1D to P2 and P2D to P1 (and complements), least | at least 3 | 5.932 | ns | tt | 5.932 | 6.827 | met on the schematic |
| Non-overlap gap, largest | at most 20 | 7.274 | ns | ss_cold | 6.266 | 7.274 | met on the schematic |
| Spare time between P below 10 % of VDD and PD leaving 90 % (bottom-plate sampling) | at least 1 | 2.567 | ns | tt | 2.567 | 2.956 | met on the schematic |
| Clock edges, 10-90 %, into the real tg loads plus wiring (C7) | at most 2 | 0.988 | ns | ss_cold | 0.595 | 0.988 | met on the schematic |
| Wrong decisions at +-1 mV and +-200 mV, and Q = 0 while RSTN is low | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Comparator decision time at 1 mV overdrive | at most 10 | 4.456 | ns | ss_cold | 1.013 | 4.456 | met on the schematic |
| DAC selects high only with P2D and the right D (R7), checked on the comparator bench | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Least time from P2D's fall to the next edge of D | at least 1 | 7.277 | ns | tt | 7.277 | 9.401 | met on the schematic |
| DAC selects while P2D is low | at least -0.1, at most 0.1 | 0.0026 | V | ss_cold | 0.0021 | 0.0026 | met on the schematic |
| Lowest Cr top plate (summing node) of either integrator: within the rails | at least -0.1 | -0.129 | V | ff_hot | -0.129 | -0.0504 | missed on the schematic |
| Highest Cr top plate of either integrator: within the lowest supply | at most 1.08 | 0.557 | V | ff_hot | 0.5422 | 0.557 | met on the schematic |
| Reset released only in phase 2, no strobe while it holds, Q = 0 until the first strobe (C2) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| BS changes within 40 ns after CLK rises (pin table) | at most 40 | 14.56 | ns | ss_cold | 11.103 | 14.56 | met on the schematic |
| OTA1 output CM against VOCM, phase ends from release to cycle 8 | at most 30 | 26.067 | mV | ff_hot | 17.722 | 26.067 | met on the schematic |
| OTA2 output CM against VOCM, phase ends from release to cycle 8 | at most 30 | 26.368 | mV | ff_hot | 21.501 | 26.368 | met on the schematic |
| OTA1 output CM against VOCM from release to cycle 8, each of 10 mismatch samples | at most 30 | 22.885 | mV | tt sample 1 | 14.061 | 22.885 | met on the schematic |
| OTA2 output CM against VOCM from release to cycle 8, each of 10 mismatch samples | at most 30 | 23.92 | mV | tt sample 5 | 19.602 | 23.92 | met on the schematic |
| Bitstream mean at 0.25 FS at the typical corner | at least 0.23, at most 0.27 | 0.24219 | FS | tt | 0.24219 | 0.24219 | met on the schematic |
| OTA2's input CM against VCMI at the end of the 297-cycle run (issue 4, case 1) | at least -30, at most 30 | -17.633 | mV | ff_hot | -17.633 | 2.9448 | met on the schematic |
| Noise referral: integ1 transient with a known +-1 mV source at OTA1's INN gate against the noise bench's (Cs + Cr + Cp_S)/(2 Cs) (C5) | at least 0.98, at most 1.02 | 1.0035 |  | ff_hot temp=125 | 1.001 | 1.0035 | met on the schematic |
| First integrator's input offset in test mode, sigma, switches and charge injection included (architecture's OTA1 budget 0.8 mV) | at most 800 | 190.2 | uV | tt, sigma of 20 samples | 190.2 | 190.2 | met on the schematic |
| Comparator input offset, sigma, mean of the up and down trip points (architecture 10 mV) | at most 10 | 7.5074 | mV | tt, sigma of 50 samples | 7.5074 | 7.5074 | met on the schematic |
| AP and AN against VTST at a phase-1 end in test mode, the larger magnitude (C6) | at most 1 | 0.0015198 | mV | ff_hot vcm=0.2 | 2.93e-06 | 0.0015198 | met on the schematic |
| Newton iterations a simulated cycle, mod_dc (297 cycles) | at most 1500 | 3892.3 |  | tt | 3733.6 | 3892.3 | missed on the schematic |
| Newton iterations a simulated cycle, testmode (297 cycles) | at most 1500 | 3891.3 |  | tt vcm=0.2 | 3752.4 | 3891.3 | missed on the schematic |

## Commands

| command | what it does |
|---|---|
| `make modulator CORNER=tt VDD=1.2 TEMP=27` | runs the whole transistor-level modulator on the `mod_dc` deck (0.25 FS DC input, 8 reset cycles, 288 after release) at that condition and prints the bitstream mean over cycles 33-288, the power, the cost (Newton iterations and timepoints a cycle, and how many segments the run took), the elapsed time and the 256 bits. It runs in segments as signoff's runs do (`benches/modseg.py`: a segment that stops starts again from its last checkpoint). CORNER is any kit process (tt, ss, ff, sf, fs); passives are typical unless RES= or CAP= (typ, wcs, bcs) say otherwise. `python3 scripts/rundeck.py modulator ... --reference` starts at signoff's reltol 1e-4 with a 20 ns limit (the accuracy check's reference). |
| `make testmode VCM=0.2,0.4,0.6 TEMP=125` | runs the `testmode` deck (TM = 1, VTST = each VCM, INP/INN held at +-0.0625 V) at each level side by side and prints each bitstream mean. CORNER and VDD are optional as above. |
| `make stress-table` | writes `aging/stress_table.csv` (committed; generator `aging/stress_table.py`): at tt over VDD 1.08-1.32 V (5 points) and 0-125 C (6 points), the first integrator's test-mode offset deck with the aging element (`aging/bti.va`, compiled by OpenVAF) in series with each OTA1 input gate: each input device's Vsg and rate K (mV s^-0.16) and the offset change after ten years, with Vsg_ref in the header. Needs `make layout` first (the extracted ota1); two ngspice runs at a time; 286 s wall, 523 s of ngspice CPU in its first run. |
| `make drift LOG=examples/field.csv` | the drift tool (`tetdrift/`, `python3 -m tetdrift LOG --table aging/stress_table.csv`): the production test's offset reading (the log's first entry) plus the log's supply and temperature, by equivalent stress time per device, into the offset at each entry and at ten years (the logged profile repeated), signed under the table's convention, with the bound abs(Vos0) + abs(dVos) and, where the log holds later readings, a fit of the drift's sign and scale. Out-of-grid, missing and malformed entries follow review R9: a flagged fill or extrapolation, or an error naming the line (exit 2). Its output on the example log is below. |
| `make decimator` | the sinc3 decimator's bench (`rtl/tb_sinc3.sv` on `rtl/sinc3.sv`, Icarus) against a direct-convolution reference: six cases (all ones, all zeros, random, 0.25 FS, TM change and reset mid-word); prints fail_count, cases, full_scale_word (+16777216) and neg_full_scale_word (-16777216); about a second. |
| `python3 rtl/tester_read.py BITS` | the production tester's reading: the 256 bits of a test-mode run (cycles 33-288; a transistor run has no more) repeated into `rtl/sinc3.sv` after a flush; prints the first valid word and offset_uv = word / 2^24 x 0.5 V x 1e6. |
| `make layout` | draws the first integrator's drawn cells, caps1, cmfb1 and ota1 (`layout/integ1.py`, KLayout with the kit's PCells), into `build/layout/` (never committed), then extracts ota1 (`signoff extract signoff/ota1.toml ota1`) and merges each device's fingers into one multi-finger device for simulation (`scripts/merge_fingers.py`, `build/extracted/ota1.merged.spice`). |
| `make test` | the test command: builds the layout, prints `signoff/pending`, runs `signoff run` on `signoff/caps1.toml`, `signoff/cmfb1.toml` and `signoff/ota1.toml` (drc, lvs, pex on each drawn block) and on `signoff/tetdrift.toml` (the specification, on their extraction), and fails on SIGNOFF FAIL. |

`make modulator` and `make testmode` run ngspice directly on the same decks as signoff, with a
few header lines for the condition (`scripts/rundeck.py`), so they also work at corners that
signoff does not list. A bad corner name, a non-number or an empty list is refused with the valid
choices named, and nothing runs; a VDD, TEMP or VCM outside the specification's range runs with a
warning. Each run has its own folder under `build/make/` (a subfolder a segment, and
`segments.txt`, a line a segment) and uses one ngspice thread; see the cost table for its time.

## `make drift` on the example log

`make drift LOG=examples/field.csv` in a fresh clone of commit 44bb95b (after `make layout` and
`make stress-table`, which wrote the committed table again, unchanged: 292 s wall, 516 s of ngspice
CPU):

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
   21          120    1.26     125    +1237.03     +1057.03    1417.03              temp_c missing: filled with the worst grid point's 125
   22          130       0      30    +1313.47     +1133.47    1493.47              no stress below 0.5 V
   23          144     1.2      70    +1313.47     +1133.47    1493.47              
   24          720     1.2      70    +1496.31     +1316.31    1676.31              
at ten years (the logged profile of 720 h repeated, 122 periods begun): dvos +3226.57 uV, estimate +3046.57 uV, bound 3406.57 uV
flags over the profile: no stress below 0.5 V; T 135 C above the grid's 125 C: extrapolated with the element's law; VDD 0.95 V outside the grid 1.08-1.32 V: extrapolated with the element's law; temp_c missing: filled with the worst grid point's 125
fit: no offset reading after the first, so the estimate keeps the table's sign convention and the bound stands
```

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

Measured in the sign-off run above (commit caaf7e6, `.ci/run` in a fresh clone, 8 cores). A run's
iterations and timepoints a cycle are ngspice's own counts (`rusage`, over every segment or
attempt the run made, divided by the cycles simulated, reset included; the figures
`iter_per_cycle` and `points_per_cycle`); its minutes are the sum of ngspice's "Total elapsed time"
over its segments or its one log, one thread, with up to ten runs side by side (and a `make
modulator` run from another clone for the first 52 minutes), so the seconds a cycle are higher
than the 6-7 of a less loaded machine (sign-off run of 43744d1); the whole CI's from
`/usr/bin/time -v bash .ci/run`.

| run | segments or attempts | Newton iterations a cycle | accepted timepoints a cycle | seconds a cycle | minutes |
|---|---|---|---|---|---|
| mod_dc at ff_hot | 1 segment | 3,734 | 763 | 9.9 | 49.0 |
| mod_dc at ff_hot_vdd_1.08 | 1 segment | 3,593 | 720 | 6.9 | 33.9 |
| mod_dc at ss_cold | 1 segment | 3,804 | 755 | 9.9 | 49.1 |
| mod_dc at tt | 1 segment | 3,892 | 778 | 10.2 | 50.6 |
| testmode at ff_hot_vcm_0.2 | 1 segment | 3,781 | 772 | 10.0 | 49.6 |
| testmode at ff_hot_vcm_0.6 | 1 segment | 3,752 | 762 | 7.1 | 35.3 |
| testmode at ss_cold_vcm_0.2 | 1 segment | 3,858 | 764 | 10.3 | 51.1 |
| testmode at ss_cold_vcm_0.6 | 2 segments | 3,890 | 765 | 10.1 | 49.8 |
| testmode at tt_vcm_0.2 | 1 segment | 3,891 | 785 | 10.2 | 50.5 |
| testmode at tt_vcm_0.6 | 1 segment | 3,846 | 775 | 10.2 | 50.5 |
| cm_release at ff_hot | 1 attempt | 3,522 | 721 | 8.0 | 2.3 |
| cm_release at ss_cold | 1 attempt | 3,613 | 725 | 8.5 | 2.4 |
| cm_release at tt | 1 attempt | 3,639 | 735 | 7.9 | 2.2 |
| dac_order at ff_hot | 1 attempt | 3,547 | 722 | 7.7 | 3.2 |
| dac_order at ss_cold | 1 attempt | 3,651 | 730 | 8.2 | 3.4 |
| dac_order at tt | 1 attempt | 3,676 | 740 | 7.6 | 3.2 |
| cm_release, 10 mismatch samples at tt | 1 attempt each | 3,596-3,631 | | | 21.8 in all |
| whole CI (`bash .ci/run`) | | | | | 89.7 elapsed; 493 CPU-minutes (29,519 s user + 82 s system) |

Both are over their bounds: review C1's 1,500 iterations a cycle (rows `mod_dc_iter`,
`testmode_iter`) and review R13's 200 CPU-minutes (`ci-cost`); all three stand on
`signoff/pending`. The long runs now go on from a checkpoint where they stop instead of starting
again from t = 0, which took away the whole second runs (53 minutes for testmode at tt, 0.6 V in
the run of 43744d1), and a run now fails only where it stops at every level of its ladder from one
checkpoint; but every cheaper setting
tried in segments moved some bitstream mean by more than 2/256 (docs/notes/transient-cost.md, with
the bisection, what was ruled out and the runs), so the decks keep signoff's settings. On a 2-core
machine this CI would take over 120 minutes.

`make modulator` (tt) from a fresh clone of caaf7e6, beside that CI run: mean +0.2500 (schematic
cells), 232.3 uW, 3,855 iterations a cycle, one segment, 3,103 s. `make testmode` was started from
the same clone and stopped by hand to leave the cores to CI; its last fresh-clone run is the one
of 133ac29.

## Documents

- `docs/review.md`: each finding of the design review (R1-R13), each case of issue 4 and each
  finding of the first circuit's review (C1-C7), with the test, run or row that shows it.
- `docs/layout-integ1.png`: caps1 (top left), cmfb1 (top right) and ota1 (below) as `layout/integ1.py` draws them.
- `docs/notes/`: one short note for each design failure met, with its cause and fix.
- `signoff/pending`: what is not met or not built yet.
