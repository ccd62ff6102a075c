# OTA1's input pair: n-well on VDD or on TAIL, from the offset's supply sensitivity (review D5)

Question: XM1 and XM2 have their n-well (bulk) on VDD, so the body effect moves their Vsg with
the supply (the stress table: +17 to +18 mV per 120 mV of VDD at every temperature), and the
stress table's supply term comes from that tie. No row measured the offset's supply sensitivity.

## Runs

- `signoff sim signoff/tetdrift.toml integ1_offset --corner tt --at vdd=1.08,1.32 --samples 10 -j 2`
  (ten mismatch samples at each supply, 27 C; drawn ota1, cmfb1 and caps1 extracted, bias and tg
  schematic; benches/integ1_tb.inc with the .ic of docs/notes/op-fallback.md), and the same with
  `--samples 0` for the nominal devices. Output in a scratch folder.
- The samples pair up: sample k runs with `.option seed=k` at both supplies and the same netlist,
  and ngspice's `show` reads the same delvto for XM1, XM2, XM3 and XM4 at 1.08 and 1.32 V in each
  of the ten samples.
- A scratch copy of those 22 decks with XM1's and XM2's bulk moved from VDD to TAIL in the run's
  extracted ota1 (no other change; same draws, checked with `show` on sample 4; the well's own
  junction capacitance to the substrate is not in it), and nominal decks with the pair's Vsg
  read at the M2 reading instant, both ties, at 27 and 125 C.

## Figures

dVos/dVDD = (vos_uv at 1.32 V - vos_uv at 1.08 V) / 0.24 V, vos_uv as benches/integ1_offset.sp
prints it.

| devices | vos_uv, 1.08 / 1.32 V | dVos/dVDD, uV/V | with the well on TAIL (scratch): vos_uv | dVos/dVDD, uV/V |
|---|---|---|---|---|
| nominal | -0.29 / -0.26 | +0.14 | -0.24 / -0.21 | +0.13 |
| sample 1 | +152.59 / +153.55 | +4.0 | +153.21 / +153.89 | +2.9 |
| sample 2 | +187.08 / +188.03 | +4.0 | +188.62 / +188.97 | +1.4 |
| sample 3 | +28.31 / +26.36 | -8.1 | +27.71 / +25.49 | -9.2 |
| sample 4 | +511.74 / +499.61 | -50.6 | +513.93 / +500.77 | -54.8 |
| sample 5 | -34.49 / -41.38 | -28.7 | -36.14 / -43.30 | -29.8 |
| sample 6 | +109.63 / +118.50 | +36.9 | +110.35 / +119.61 | +38.6 |
| sample 7 | +293.52 / +293.83 | +1.3 | +293.71 / +292.95 | -3.2 |
| sample 8 | +89.33 / +86.52 | -11.7 | +88.74 / +85.36 | -14.0 |
| sample 9 | -324.81 / -333.25 | -35.2 | -327.68 / -335.65 | -33.2 |
| sample 10 | -114.73 / -114.10 | +2.6 | -116.60 / -115.71 | +3.7 |

As drawn (well on VDD): over the ten samples dVos/dVDD has mean -8.5 uV/V, sigma 24.7 uV/V and
range -50.6 to +36.9 uV/V, so the offset moves at most 12.1 uV over the whole 1.08-1.32 V range
(sample 4): 5 % of the offset's sigma (227.6 uV at 1.08 V, 227.5 uV at 1.32 V in these ten
samples). With the well on TAIL the same samples read sigma 25.5 uV/V and at most 54.8 uV/V: the
supply sensitivity of the fresh offset does not come from the well tie. Its source was not traced.

The pair's Vsg (nominal, at the M2 reading instant):

| tie | 1.08 V, 27 C | 1.32 V, 27 C | 1.08 V, 125 C | 1.32 V, 125 C |
|---|---|---|---|---|
| VDD (as drawn) | 0.4275 | 0.4624 | 0.3873 | 0.4245 |
| TAIL (scratch) | 0.3512 | 0.3558 | 0.2967 | 0.3018 |

On TAIL the pair's Vsg falls by 76-123 mV and moves 2.5 mV per 120 mV of VDD at 125 C instead
of 18.6; TAIL sits that much lower, so the tail source gains as much Vsd.

## Decision: the well stays on VDD

- The offset's supply sensitivity is small (at most 12.1 uV over the supply range, ten samples)
  and the same with the well on TAIL, so the tie gives no reason to move for the offset that the
  tester reads.
- The aging element's scaling is set by the specification at the supply: 1.32 V and 125 C give
  50 mV in ten years, with Vsg_ref the pair's own Vsg there. Moved to TAIL, the worst point keeps
  its 50 and 55 mV (5.0 mV of drift); what changes is that the lower supplies lose their lower
  stress: at 1.08 V, 125 C the rate would be (0.2967 / 0.3018)^3.5 = 0.94 of the anchor's, where
  the drawn pair gives (0.3873 / 0.4245)^3.5 = 0.73 (stress table: 3.67 against 5.01 mV). The
  supply term of the stress table is the real body effect of the drawn tie (a reverse-biased well
  raises the oxide field at the same current), and the table and the drift tool carry it.
- Moving the well means redrawing ota1 (the pair in its own n-well at TAIL) and re-extracting it,
  and puts the well's junction capacitance to the substrate on TAIL, which the settling bench at
  ss_cold (review D8: 8 % margin) would have to carry.

One reading would favour TAIL: if the element's Vsg_ref were held at today's 0.4173 V (a fixed
oxide-field reference) instead of being re-taken from the moved pair, the TAIL pair's lower Vsg
would cut the rate to (0.3018 / 0.4245)^3.5 = 0.30 of today's at 1.32 V, 125 C. The
specification's scaling (at 1.32 V and 125 C, whatever the tie) does not read it so; that choice
is the lead's.

For the datasheet: first integrator in test mode, tt, 27 C, 1.08-1.32 V: dVos/dVDD +0.14 uV/V
with nominal devices; over ten mismatch samples mean -8.5 uV/V, sigma 24.7 uV/V, largest
magnitude 50.6 uV/V (at most 12.1 uV over the supply range).
