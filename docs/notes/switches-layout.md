# sw1, sw2 drawn: the integrators' switch networks as leaf cells

Issue 14, part 1 and the sw1 part of 3. `ip/sw1.spice` and `ip/sw2.spice` hold every transmission
gate of `ip/integ1.spice` and `ip/integ2.spice` as its two MOS devices (the widths, lengths and
fingers that `ip/tg.spice` gave each instance; device names are the tg's with `_N` or `_P`);
integ1 and integ2 instantiate them (`XSW`) where their tg lines stood, so the devices come in the
same order and every fixed-seed mismatch sample draws the same numbers. The logic (ctrl, clkgen)
and cmfb1/cmfb2 keep `tg`. `layout/switches.py` draws both cells (kit PCells, four rows, a spine
of Metal4 verticals where every port is labelled); `signoff/sw1.toml` and `signoff/sw2.toml` run
drc, lvs, pex and one row each on the block alone; `make layout` extracts both and merges their
fingers (`scripts/merge_fingers.py`: 230 finger-devices become 38 in sw1, 86 become 38 in sw2).

## 1. The first cut's halves were not mirror images

**Seen.** The first drawn sw1 passed drc and lvs, but Magic's extraction gave the two summing
nodes different wiring: SP 31.0 fF in all (11.8 fF to GN, 11.6 fF to VCMI), SN 33.0 fF (15.2 fF to
GP, 10.7 fF to VCMI). The summing nodes' wiring is Cp_S of the noise referral and the charge the
top-plate switches inject; a difference between the halves is a differential error.

**Cause.** The devices were placed as mirror images about the spine, but the wires were not: each
channel's tracks were ordered by net name, so SP's and SN's tracks (and GN's and GP's) sat at
other heights and crossed other wires; and each device's source/drain strips were counted from
its left end in both halves, so a P-side device had its drain next to the spine where its N-side
mirror had its source.

**Fix.** Strips are counted from the spine in both halves, and a P net and its N mirror (spine x
of opposite sign) share one track height in a channel, each in its own half. Extraction of the
committed layout: SP 21.0 fF (9.97 fF to GN, 4.4 fF to VCMI), SN 20.9 fF (9.97 fF to GP, 4.35 fF
to VCMI); GN 23.05 fF, GP 22.94 fF. sw2: SP 18.11, SN 18.00 fF. The bottom plates and outputs
still differ between halves (CSPB 61.3 and CSNB 57.5 fF, OUTP 146 and OUTN 172 fF, mostly to
VOCM through the wide output ties): driven nodes, where a few fF move no charge that integrates.

## Figures (`signoff sim ... --corner tt`, this session)

Schematic rows before and after the change (`--schematic`; before: the tg lines of 4e09e2c;
after: sw1 and sw2; noise with `benches/noise.sp`'s network on sw1):

| bench | figure | before | after |
|---|---|---|---|
| dac_order | d_lag_ns, sel_idle_v | 6.699, 0.0025 | 6.694, 0.0026 |
| dac_order | top_min_v, top_max_v | -0.0639, 0.4851 | -0.0638, 0.4849 |
| dac_order | bs_delay_ns, release_errors | 11.491, 0 | 11.53, 0 |
| cm_release | cm1_mv, cm2_mv | 5.284, 22.562 | 5.278, 22.540 |
| cm_release | cm1_mv, 10 mismatch samples | 2.446-9.123 | 2.435-9.108 |
| cm_release | cm2_mv, 10 mismatch samples | 18.758-25.505 | 18.739-25.453 |
| integ1_offset | vos_uv, sigma of 20 samples | 226.69 | 226.78 |
| noise (125 C) | vn_uv, referral, cps_ff | 8.8368, 1.0044, 17.81 | 8.8361, 1.0045, 18.19 |
| referral (125 C) | ratio | (not run) | 1.0005 |

The differences are the transient's own tolerance (the netlist's devices in another hierarchy are
solved in another order); the mismatch draws are the same ones (integ1_offset's samples agree to
0.3 uV).

Extracted: "schematic sw" is signoff/tetdrift.toml as committed here (ota1, cmfb1, caps1
extracted, sw1 and sw2 from their schematics); "drawn sw" adds the two `[[cell]]` entries for the
merged extractions of sw1 and sw2 (a scratch configuration under build/).

| bench | figure | schematic sw | drawn sw |
|---|---|---|---|
| integ1_offset | vos_uv, sigma of 20 samples | 169 | 175 |
| dac_order | top_min_v, top_max_v | -0.0570, 0.4819 | -0.0531, 0.4612 |
| dac_order | d_lag_ns, bs_delay_ns | 6.797, 9.955 | 6.747, 10.93 |
| cm_release | cm1_mv, cm2_mv | 4.848, 22.558 | 4.459, 21.770 |
| cm_release | cm1_mv, 10 mismatch samples | 2.00-9.74 | 1.73-9.36 |
| cm_release | cm2_mv, 10 mismatch samples | 19.81-23.58 | 19.01-22.81 |
| noise (125 C) | vn_uv, referral, cps_ff | 8.669, 1.0217, 87.7 | 8.622, 1.0236, 95.3 |
| referral (125 C) | ratio | 1.0017 | 1.0047 |
| cm_release | iter_per_cycle (nominal) | 2,015 | 1,901 |

At ss_cold and ff_hot (`--corner ss_cold,ff_hot --samples 0`, the same two configurations):

| bench | figure | schematic sw | drawn sw |
|---|---|---|---|
| dac_order | top_min_v ss_cold, ff_hot | -0.0454, -0.0672 | -0.0414, -0.0612 |
| dac_order | top_max_v ss_cold, ff_hot | 0.5296, 0.4830 | 0.5212, 0.4753 |
| dac_order | bs_delay_ns ss_cold, ff_hot | 14.09, 10.49 | 17.44, 9.43 |
| cm_release | cm1_mv ss_cold, ff_hot | 4.26, 26.12 | 3.98, 26.18 |
| cm_release | cm2_mv ss_cold, ff_hot | 21.49, 26.26 | 20.90, 25.31 |
| noise (125 C) | vn_uv ss_cold, ff_hot | 8.441, 8.970 | 8.399, 8.920 |
| referral (125 C) | ratio ss_cold, ff_hot | 1.0010, 1.0034 | 1.0037, 1.0067 |

Every row of these benches is met at the three corners with the drawn switches except
`noise_stretch` (at most 8 uV, a stretch row, 8.40-8.92 uV; 8.44-8.97 with schematic switches).
`cm_release_ota1` at ff_hot stays at 26.2 mV against 30 with or without the drawn switches (its
margin is OTA1's, not the switches').

The block rows (`signoff run signoff/sw1.toml`, `signoff/sw2.toml`, Magic's extraction finger by
finger): input switch Ron at mid-rail 0.266 / 2.256 / 0.095 kOhm (sw1, tt / ss_cold / ff_hot,
limit 2.5) and 0.532 / 4.512 / 0.190 kOhm (sw2, limit 6.25); wiring 812 fF (sw1) and 486 fF (sw2).
