# caps2: the substrate under the array was a floating node in the extraction

**Seen.** The first drawn caps2 (no tap) passed drc, lvs and pex, but its extracted netlist
(`signoff run signoff/caps2.toml`, `build/signoff/caps2/netlists/caps2.spice`) held a node
`untied_substrate` that is no port: 227.8 fF of wiring capacitance ended on it (119.2 fF from the
dummies' VSS net, 28.4 fF from each Ci2 bottom plate, 15.1 fF from each Cs2 bottom plate, ...) of
621.8 fF in all. In a simulation of the extracted cell that node floats, so these capacitors do not
load their nets to ground as the substrate does on silicon: they couple the nets to each other in
series (Ci2+ bottom to Ci2- bottom through the node, for example).

**Cause.** The array is MIM and metal only: no tap, so Magic has nothing to tie the substrate to
and names it a node of its own. ota2 and cmfb2 have ptap1 strips, so their substrate is VSS.

**Fix.** `cap_array` (layout/draw.py) takes `tap=True` for caps2: a ptap1 strip under the lower
Metal3 VSS bus, joined to it by Metal1-Metal3 via stacks at most 20 um apart (inside the cell's
old outline, 95.0 x 154.7 um). The extraction then has no `untied_substrate`; the substrate
capacitance is on VSS (per side: Ci2 bottom 53.3 fF to VSS, Cs2 bottom 33.6, Ci2 top 24.1, Cs2 top
15.8, Cr2 bottom 8.0, Cr2 top 3.8 fF), 502.6 fF of wiring in all (the dummies-to-substrate part is
now VSS to VSS). drc, lvs and pex stay clean; the block's row `caps2_dac_ratio` reads the same
0.0969 / 0.0883 / 0.1075 % at tt / ss_cold / ff_hot (its bench holds every other port at AC ground,
so the floating node did not show there).

**Not changed: caps1.** The extracted caps1 has the same floating node (`signoff extract
signoff/caps1.toml caps1`, this session: 15 capacitors to `untied_substrate`, 158 fF from each Ci
bottom plate). `tap` is off for caps1 so that its GDS stays as it is (the drawers are shared;
caps1 is the first integrator's, outside this part of issue 14); the same strip would fix it.
