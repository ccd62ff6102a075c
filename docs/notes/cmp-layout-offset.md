# cmp drawn: a systematic offset from wiring on one side only

Issue 14, part 3: `layout/cmpbias.py` draws cmp; `signoff/cmp.toml` runs drc, lvs, pex and two
rows on the block alone (`benches/cmp_alone.sp`: ideal strobe, reset and inputs; wrong decisions
at +-1 mV and +-200 mV, and the decision time at 1 mV). The StrongARM's devices were mirrored
about the spine from the first version; its wiring was not.

## 1. Wrong decisions at 1 mV

**Seen.** The first drawn version (spine verticals 0.9 um apart, left OUTA DI1 INP S CLK VDD SN Q
RSTN, right OUTB DI2 INN R TS VSS RN QB; XMT on the left with a dummy at its mirror place) passed
drc and lvs, and `signoff run signoff/cmp.toml` failed at ff_hot: `cmp_alone.errors` 3 (Q stayed 0
at +1 mV) and `t_1mv_ns` 3907 (no crossing: the decision never came). tt read 0 errors and 3.39 ns,
ss_cold 0 and 9.87 ns. The schematic reads 0 errors at all three corners (0.93, 1.51 and 4.18 ns at
ff_hot, tt and ss_cold; `signoff sim signoff/cmp.toml cmp_alone --schematic`). A scratch run with
the latch nodes saved showed OUTA ahead at 0.75 ns after the strobe and OUTB ahead from 1.25 ns on:
the common-mode fall, not the regeneration, gave the decision away.

**Cause.** Magic's capacitances differed between the two halves by more than the 1 mV overdrive is
worth. In the first version: CLK to S 6.35 fF, CLK to R 0.07 fF (S's vertical beside CLK's over the
cell's height; CLK's rise kicks S, which couples back into OUTA through the inverter's gate);
OUTA 35.0 fF against OUTB 31.3 fF in total. Each fix of one cause uncovered the next; after moving
the verticals (supplies innermost, S away from CLK, 1.4 um pitch) and drawing both sides' devices
equally far from the axis (the left spine has more verticals and had pushed the left devices
2.8 um out), OUTA and OUTB read 34.9 and 34.2 fF, yet Q now stayed 1 at -1 mV at every corner:
DI2 had 1.8 fF to CLK against DI1's 0.5 (CLK's vertical on the left only, crossed by DI2's track),
DI1 4.8 fF to TS against DI2's 3.4, and the cross-coupled gate track above the other of its pair
had 1.2 fF to DI2 that its partner lacked. A StrongARM's input offset follows such differences on
its internal nodes during the first tenth of a nanosecond, so femtofarads count.

**Fix.** The wiring made mirror-symmetric as well: TS's vertical on the axis (the tail switch as
two 1 um halves either side of it, so no dummy), CLK's vertical twice (-9.8 and +9.8 um), VDD's and
VSS's innermost and over the spine's whole height, the tracks of a mirror pair at the same y where
they do not overlap, and a pair whose tracks cross the axis in one channel (OUTA and OUTB as the
cross-coupled gates, DI1 and DI2 from the pair's second row) taking turns above from channel to
channel with a VSS shield track over and under it. Totals after the fix: OUTA 39.2 fF, OUTB 39.0,
DI1 22.9, DI2 23.0, S 23.0, R 22.7; CLK to DI1 and DI2 under 0.2 fF each. `signoff run -j 1
signoff/cmp.toml` (this session): drc, lvs, pex pass; errors 0 at tt, ss_cold and ff_hot;
`t_1mv_ns` 3.356 (tt), 9.136 (ss_cold), 2.017 (ff_hot) against 10; SIGNOFF PASS.

## 2. Decision time at ss_cold

**Seen.** The drawn wiring adds about 39 fF to each latch node (the schematic's own load gates,
XCLA and XCLB, are about 40 fF): `t_1mv_ns` on the block alone at ss_cold went from 4.18 ns
(schematic) to 9.14 ns (extracted), 0.86 ns inside the 10 ns row (`cmp_block_time`).

**Not changed.** The load gates were sized for the schematic's transient cost (review C1), and
with the wiring they are now about half of each node's load; shrinking them would restore the
margin. Not done in this part: it changes the schematic whose rows and whole-modulator cost the
other rows were run on, and the extracted cell meets the row. The modulator's own row on the
extracted cell, through ctrl (`cmp_time`, benches/cmp.sp), reads 9.508 ns at ss_cold against 10
(4.456 ns on the schematic): the first thing to take up if a later change slows the latch.

## Figures of the specification's rows, schematic and extracted

`signoff sim -j 1 CONFIG BENCH --corner C` in this session, one run at a time: "schematic" with
`--schematic` on signoff/tetdrift.toml; "extracted" on a scratch copy of it that lists cmp and bias
as [[cell]]s with their layouts, `parasitics = "c"` and the merged extractions (ota1, cmfb1 and
caps1 drawn as in signoff/tetdrift.toml; ctrl, clkgen and ota2 schematics). clk and bias_ib's and
bias_start's DC figures do not see cmp's wiring and read alike.

| row (figure) | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted |
|---|---|---|---|---|
| cmp_decide (cmp.errors) | 0 | 0 | 0 | 0 |
| cmp_time (cmp.t_1mv_ns, at most 10) | 1.63 | 3.513 | 4.456 | 9.508 |
| ctrl_gating (cmp.ctrl_errors) | 0 | 0 | 0 | 0 |
| cmp_offset (sigma of 50 samples, at most 10 mV) | 7.507 | 8.395 | 6.966 | 8.005 |
| bias_ib1_range (lowest of 0/27/125 C, uA) | 9.021 | 9.021 | 7.216 | 7.216 |
| bias_itot (uA, at most 40) | 24.85 | 24.85 | 17.99 | 17.99 |
| bias_start_1us, _10ms, _hold (uA) | 10.071 | 10.071 | 7.224 | 7.224 |
| clk_gap_min / clk_edge (ns) | 5.589 / 0.705 | 5.589 / 0.705 | 6.960 / 1.017 | 6.960 / 1.017 |

cmp_offset's samples on the extraction are other draws than on the schematic (the sample-by-sample
differences have a sigma of 11.5 mV at tt, no correlation), so the two sigmas differ by their
sampling error (about 0.8 mV for 50 samples) as much as by the layout; the extracted samples' mean
is 0.10 mV at tt.
