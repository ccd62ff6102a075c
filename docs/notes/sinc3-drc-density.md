# sinc3 flow: KLayout DRC flags the block's global densities

**Seen.** `make drc` of the ORFS flow (platform deck sg13g2_minimal.lydrc) on the final GDS of
flow/config.mk reports 11 items in `signoff sim signoff/tetdrift.toml flow`
(flow.klayout_drc_violations = 11, all of them density rules): Activ global density and coverage
(AFil.g/g1, AFil.g2/g3), GatPoly minimum density (GFil.g), Metal1-Metal5 global density
(M1.j/k to M5.j/k) and Metal1-Metal3 fill coverage (M1Fil.h/k to M3Fil.h/k). Each item is the
whole 283 x 283 um die. The detailed router's own DRC count is 0.

**Cause.** The deck judges the block as if it were a whole chip: the global density windows are
the block's outline. The flow fills only metals (USE_FILL = 1, the platform's fill.json: Metal1 to
TopMetal2), and only inside the core; it places no Activ or GatPoly fill, and its metal fill leaves
Metal1-Metal5 under the 35 % floor. Without USE_FILL the same deck gave 15 items (TopMetal1/2 and
Metal4/5 coverage too). Densities over the outline before any fill of ours (hand run of
benches/flow.py on this tree, drawn plus filler): Activ 23.02 %, GatPoly 14.78 %, Metal1 19.62 %,
Metal2 14.02 %, Metal3 15.83 %, Metal4 31.16 %, Metal5 34.61 %. The core's rows are full (cells and
fill cells; the kit's fill_1/fill_2 hold their own Activ and GatPoly), so the only room for Activ
and GatPoly filler is the ring between the core and the outline (CORE_MARGIN, about 17.5 um).

**Tried first.** The kit's own filler script (`libs.tech/klayout/tech/scripts/filler.py`, run
with `klayout -n sg13g2 -zz -r`) on a run's final GDS wrote a file of the same size, and the deck
gave the same 11 items. Its reason, read afterwards in the macros it runs
(sg13g2_filler_ActGatP.lym, sg13g2_filler_Metal.lym): they fill only inside the seal ring's hole
(`EdgeSeal.holes`), and the block has no seal ring, so they had no area to fill. The script was not
run again.

**Attempt 1 (the fix).** What changed: a KLayout script of the project's own, flow/fill.py, run by
benches/flow.py after the flow's finish and before its DRC (`klayout -zz -r flow/fill.py` from
6_1_merged.gds to 6_final.gds). It places filler boxes on the kit's filler datatype 22 with the
exclusions of the kit's fill macros and rules (AFil.c/c1/d/e/i, GFil.c/d/e/f, MnFil.b/c/d; widths
1-5 um, on the 5 nm grid), inside the outline by the layer's largest filler spacing: GatPoly
filler first, 5 x 5 um boxes nearest the block's corners, as many as a 16.5 % GatPoly density
needs; Activ filler in the rest of the ring (5, 2.45 and 1 um passes, 1.1 um from GatPoly filler);
Metal1-Metal5 filler where the flow's fill and the routing leave room, pass by pass until 40 %.
The flow's drc target re-merges the GDS and copies it over 6_final.gds on every call (its merge
depends on a phony target), so the bench calls it with make's `-o 6_final.gds` and fails if the
file changed. What it gave (hand run of benches/flow.py, the flow's one corner): densities Activ
37.34 %, GatPoly 16.50 %, Metal1 46.36 %, Metal2 40.21 %, Metal3 43.33 %, Metal4 47.68 %, Metal5
45.63 % (TopMetal1/2 34.7/34.8 %, the flow's fill, unchanged); the deck's items: 0
(flow.klayout_drc_violations = 0); setup slack 584.975 ns, hold slack 0.0915 ns, router DRC 0, 2,250
cells, the same as before the fill (the slacks and the router's count are the flow's, of the
layout before the fill: the filler floats 0.42 um or more from any wire and is not in the flow's
extraction). The kit's own full deck (`libs.tech/klayout/tech/drc/run_drc.py`: main, density and
the extra rules, which check AFil.a-j, GFil.a-j, MnFil.a1-d and off-grid fillers) on the filled
6_final.gds of that run gave 0 items, against 7 density items on the unfilled GDS of the same
flow.

`signoff sim signoff/tetdrift.toml flow` on the same tree then printed the same figures (rows
flow_setup_slack, flow_hold_slack, flow_route_drc and flow_klayout_drc met; klayout_drc_violations
= 0).

**Margins.** Activ is the tight one: the ring holds about 14 points of filler, so Activ lands near
37 % against the 35 % floor; GatPoly is held at 16.5 % against 15 % so that it takes little of
Activ's room. A larger CORE_MARGIN or a smaller core would widen both.
