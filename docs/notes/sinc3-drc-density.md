# sinc3 flow: KLayout DRC flags the block's global densities

**Seen.** `make drc` of the ORFS flow (platform deck sg13g2_minimal.lydrc) on the final GDS of
flow/config.mk reports 11 items in `signoff sim signoff/tetdrift.toml flow`
(flow.klayout_drc_violations = 11, all of them density rules): Activ global density and coverage
(AFil.g/g1, AFil.g2/g3), GatPoly minimum density (GFil.g), Metal1-Metal5 global density
(M1.j/k to M5.j/k) and Metal1-Metal3 fill coverage (M1Fil.h/k to M3Fil.h/k). Each item is the
whole 283 x 283 um die. The detailed router's own DRC count is 0.

**Cause.** The deck judges the block as if it were a whole chip: the global density windows are
the block's outline. The flow fills only metals (USE_FILL = 1, the platform's fill.json: Metal1 to
TopMetal2); it places no Activ or GatPoly fill, and its metal fill leaves Metal1-Metal5 under the
35 % floor. Without USE_FILL the same deck gave 15 items (TopMetal1/2 and Metal4/5 coverage too).

**Tried.** The kit's own filler script (`libs.tech/klayout/tech/scripts/filler.py`, run with
`klayout -n sg13g2 -zz -r`) on this run's final GDS wrote a file of the same size, and the deck
gave the same 11 items: it added nothing in batch mode. Not pursued further.

**Open.** The row `flow_klayout_drc` stays unmet (signoff/pending). Next to try: a fill step of
the project's own after the flow's finish (Activ and GatPoly fill with the kit's filler rules, and a
denser metal fill config), then the deck again on the filled GDS.
