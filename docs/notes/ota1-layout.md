# ota1 drawn: finger width against the replica, and 300 finger-devices

Issue 6, part 4: `layout/integ1.py` draws ota1 (kit PCells, eight rows, a central spine of
Metal4 verticals, hand-placed straight wires); `signoff run signoff/ota1.toml` passes drc, lvs, pex
and the block's own row (`ota1_block_gain`, `benches/ota1_alone.sp`).

## 1. The sinks' fingers moved the output common mode at release

**Seen.** The first drawn version split each folding sink (schematic 150u/10u, 15 fingers of
10 um) into two units of 10 fingers of 7.5 um. `signoff sim signoff/tetdrift.toml cm_release
--corner tt` on the extracted cell read `cm1_mv` = 46.1 mV (row `cm_release_ota1`, at most 30;
17.7 mV on the schematic in the sign-off run of caaf7e6), and 42-49 mV over the 10 mismatch
samples.

**Cause.** The sinks' current is set by the VBCM replica (XMR6, 2 fingers of 9.38 um): CMC = VBCM
gives each sink half the tail plus a load only if a sink finger is a copy of a replica finger. The
kit's PSP card has a width dependence that makes a 7.5 um finger carry a different current
density from a 9.38 um one. A scratch .op of the OTA in the `ota1_dc` loop (tt, 27 C, CMC driven to
put the output CM at VOCM) read CMC - VBCM = -2.2 mV on the schematic and +5.0 mV on the extraction;
the schematic with only the sinks changed to 20 fingers of 7.5 um read +4.9 mV, with the loads
changed to 30 fingers of 9.43 um -2.2 mV: the sinks' finger width alone made the 7 mV.

**Fix.** Sinks drawn as two units of 8 fingers of 9.38 um (the replica's finger), 150.08 um a
side: the same scratch .op read CMC - VBCM = -0.6 mV. The schematic (`ip/ota1.spice`) now gives the
drawn fingers (sinks 150.08u ng=16, loads 282.9u ng=30, pair 470.4u ng=48), so the schematic and
the extraction simulate the same devices.

## 2. Magic extracts each finger as a device

**Seen.** Magic's netlist of the drawn ota1 (`signoff extract signoff/ota1.toml ota1`) has 300
MOSFETs, one a finger (28 on the schematic): the cells' netlist of a whole-modulator run
(`cells.spice` of cm_release) grew from 251 MOSFET lines to 523. Every one is a PSP evaluation at each Newton iteration, and device evaluation is
about 90 % of a whole-modulator run (review C1).

**Fix.** `scripts/merge_fingers.py` (run by `make layout` after `signoff extract`) merges the
fingers that share model, length and nets into one device with w the sum and ng the count, the
junction areas and perimeters summed, the dummies (every terminal on VDD) left out, each device
named as in the schematic so that benches probe it (`@n.xdut.xm3...`); the parasitic capacitors
are copied unchanged. `signoff/tetdrift.toml` gives the result as ota1's `extracted` netlist, which
signoff's lvs matches against the schematic. `signoff/ota1.toml` (the block alone) simulates
Magic's netlist as it is.

## Figures at tt (`signoff sim signoff/tetdrift.toml BENCH --corner tt`, this session)

"Schematic" is `ip/ota1.spice` with the drawn fingers (a scratch configuration without the drawn
ota1); "extracted" is the merged extraction that every row now simulates.

| bench | figure | schematic | extracted |
|---|---|---|---|
| ota1_dc | gain_db, lowest of 0/27/125 C | 78.126 dB (125 C) | 78.127 dB (125 C) |
| ota1_dc | gain_swing_db, lowest | 57.289 dB (125 C) | 57.280 dB (125 C) |
| ota1_dc | isink_tail | 1.2626-1.2661 | 1.2629-1.2664 |
| noise | vn_uv, 125 C | 9.955 uV | 9.887 uV |
| cm_release | cm1_mv | | 4.64 mV (46.1 with 7.5 um sink fingers) |
| cm_release | cm1_mv, 10 mismatch samples | | 1.86-8.14 mV (42.2-48.9) |
| cm_release | iter_per_cycle | | 3,632 (3,607 with 300 finger-devices) |

The cm_release run (tt and its 10 mismatch samples, eleven runs side by side) took 5 min 25 s
with the merged netlist and 10 min 41 s with Magic's 300 finger-devices. Also met at tt on the
extracted cell: flicker_pair 2.18, flicker_sink 1.54, flicker_load 1.08 uV; ota1_settle_err
1.2e-6; noise_referral 1.0017; ota1_offset sigma 0.237 mV (50 samples); integ1_offset sigma 224 uV
(20 samples).

At ss_cold and ff_hot (`signoff sim ... --corner ss_cold,ff_hot`, this session, extracted): ota1_settle_err
9.2e-5 at ss_cold (4.9e-5 on the schematic: the drawn cell's wiring loads the folding nodes; the
architecture's 1e-4 is met with little room), 5.6e-6 at ff_hot; noise 9.50 and 10.55 uV; ota1_gain
lowest 76.4 dB (ss_cold, 125 C); cm_release_ota1 4.1 and 23.8 mV; noise_referral 1.001-1.0035.
