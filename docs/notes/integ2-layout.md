# caps2, cmfb2 and ota2 drawn (issue 14, part 2)

`layout/integ2.py` draws the second integrator's three leaf cells with the drawers that draw the
first integrator's (`layout/draw.py`: `cap_array`, `sc_cmfb`, `mos_rows`, moved there from
`layout/integ1.py`; caps1, cmfb1 and ota1 come out as the same GDS, compared with KLayout's
LayoutDiff, and `docs/layout-integ1.png` as the same file, byte for byte). `ip/integ2.spice` now
places caps2 (`ip/caps2.spice`: the same six cap_cmim instances, in the same order, as the lines it
replaces). Each cell has a configuration of kind analog with one row on the block alone
(`signoff/caps2.toml`, `signoff/cmfb2.toml`, `signoff/ota2.toml`, run by `make test`).

- caps2: 30 units of 11.49 um (0.2 pF) in 5 x 6, a ring of 26 dummies on VSS; each side's Cs2, Cr2
  and Ci2 share one centroid (Cr2/Cs2 and Cs2/Ci2 common-centroid), the array point-symmetric with
  + and - exchanged; a ptap1 strip ties the substrate to VSS (docs/notes/caps2-substrate-tap.md).
  95.0 x 154.7 um.
- cmfb2: cmfb1's drawing with ip/cmfb2.spice's caps (sense 16.2 um, refresh 8.1 um square).
  61.6 x 38.6 um.
- ota2: 23 devices as 25 PCells and 4 dummies in six rows; the input pair cross-coupled (two units
  of 2 fingers a side, A B over B A), a 2-finger dummy at each pair row's end; every other pair
  mirrored about the spine. Where w / ng does not divide into 10 nm the drawn fingers are rounded:
  XMT 7 x 9.43 um (66.01 um, schematic 66), XM9 and XM10 7 x 9.29 um (65.03, schematic 65); lvs
  matches them. The sinks XM3, XM4 are 6 fingers of 7.5 um, the replica's finger
  (docs/notes/ota2-sink-fingers.md). 307.9 x 133.9 um. `make layout` merges its 71 extracted fingers into 23 devices
  (scripts/merge_fingers.py), the netlist that signoff/tetdrift.toml is to name as ota2's
  `extracted`, as ota1's.

## The layout picture showed a tap strip

**Seen.** `klayout -zz -r layout/integ2.py -rd cell=png -rd out=docs/layout-integ2.png` wrote a
picture of one thin strip. **Cause.** `picture()` (layout/draw.py) selected the picture's top cell
in the view by the cell index it had in the drawing layout; the view reads the GDS back, which
numbers its cells its own way (for integ1's group the two happened to agree). **Fix.** The view's
cell is looked up by name. `docs/layout-integ1.png` is unchanged by it (same bytes).

## Figures (runs of this session, on the working tree of the commit that adds this note)

Block rows, `signoff run signoff/<cell>.toml` (drc, lvs, pex clean in each):

| cell | row | tt | ss_cold | ff_hot | limit | wiring (pex) |
|---|---|---|---|---|---|---|
| caps2 | caps2_dac_ratio, % | 0.0969 | 0.0883 | 0.1075 | at most 1 | 502.6 fF (621.8 without the tap) |
| cmfb2 | cmfb2_hold, mV | 2.846 | 2.592 | 3.114 | at most 10 | 104.1 fF |
| ota2 | ota2_block_gain, dB | 82.207 | 80.304 | 78.974 | at least 40 | 817.0 fF |

ota2_alone on the schematic (`signoff sim signoff/ota2.toml ota2_alone --schematic`): 82.210,
80.310, 78.951 dB. Both read gain_swing_db 34.06 dB at ss_cold (76.1 at tt): a property of the
schematic's swing at 1.08 V, not of the layout. With the first sinks (5 fingers of 9 um): drawn
82.273 / 80.400 / 79.004 dB, 811.1 fF of wiring; schematic 82.275 / 80.406 / 78.980 dB.

Schematic rows at tt before and after caps2 replaced the cap_cmim lines of ip/integ2.spice
(`signoff sim signoff/tetdrift.toml cm_release --corner tt --schematic`, and dac_order; the
"after" runs from a scratch copy of signoff/tetdrift.toml with caps2 added to the cell lists, since
the committed one does not list it yet): every figure identical, the 10 mismatch samples too.

| figure | before | after |
|---|---|---|
| cm_release cm1_mv / cm2_mv | 5.2843 / 22.562 | 5.2843 / 22.562 |
| cm_release_ota1_mm / _ota2_mm, 10 samples | 2.4455-9.1231 / 18.758-25.505 | the same |
| dac_order d_lag_ns, sel_idle_v, top_min_v, top_max_v, bs_delay_ns, release_errors | 6.699, 0.0025, -0.0639, 0.4851, 11.491, 0 | the same |

These two comparisons ran with the first ota2 (sinks of 5 fingers of 9 um), so they show caps2
alone.

On the drawn cells (a scratch copy of signoff/tetdrift.toml with caps2 in the cell lists and the
[[cell]] lines of caps2, cmfb2 and ota2 added, ota2's merged netlist; integ1's cells extracted as
committed), against the same copy with integ2's cells on their schematics (first ota2):

| figure | integ2 schematic, first ota2 | drawn, first ota2 | drawn, sinks of 7.5 um (this commit) |
|---|---|---|---|
| cm_release cm2_mv at tt (row at most 30) | 22.580 | 22.247 (the same without caps2's tap) | 2.230 |
| cm_release cm2_mv at ss_cold / ff_hot | | 21.303 / 25.759 | 1.919 / 2.344 |
| cm_release_ota2_mm, 10 samples at tt | | 21.02-25.19 (without the tap) | 0.738-3.448 |
| cm_release cm1_mv at tt / ss_cold / ff_hot | 4.847 | 4.848 / 4.260 / 26.054 | 4.846 / 4.261 / 26.064 |
| cm_release_ota1_mm, 10 samples at tt | | 2.035-9.743 | 2.009-9.743 |
| cm_release iter_per_cycle at tt | 1,987 | 1,986 | 1,956 |
| dac_order d_lag_ns, top_min_v, top_max_v, bs_delay_ns at tt | 6.797, -0.0572, 0.4824, 9.956 | 6.693, -0.0576, 0.4819, 10.732 | 6.676, -0.0576, 0.4819, 10.676 |
| dac_order sel_idle_v, release_errors | 0.0011, 0 | 0.0009, 0 | 0.0009, 0 |
| dac_order iter_per_cycle | 3,233 | 3,231 | 3,236 |

cm_release_ota1 at ff_hot (26.05 mV, limit 30) is integ1's figure, the same with either ota2.
