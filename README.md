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

RESULTS-TABLE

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
modulator run takes about RUNTIME-TT at tt (see the cost table).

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

COST-TABLE

## Documents

- `docs/review.md`: each finding of the design review (R1-R13) and each case of issue 4, with the
  test, run or row that shows it.
- `docs/notes/`: one short note for each design failure met, with its cause and fix.
- `signoff/pending`: what is not met or not built yet.
