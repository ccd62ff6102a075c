# integ1_offset and ota1_settle: operating points from ngspice's transient fallback (review D7)

Seen: `signoff sim signoff/tetdrift.toml integ1_offset --corner ss_cold --samples 0` and
`ota1_settle` at tt and ss_cold logged "Dynamic gmin stepping failed ... source stepping failed
... Transient op started": Newton, gmin stepping and source stepping all failed and the operating
point came from ngspice's pseudo-transient. That state did not hold the decks' .ic values: at
ss_cold integ1_offset started with SP and SN at 0.301 V (.ic 0.2) and the Cr bottoms at 0.351 V
(.ic 0.5).

Cause: at t = 0 every phase source is low, so every phase switch is open, and nodes with only
capacitors and open switches on them float: SP, SN, the Cr bottoms (shorted to each other in
integ1_offset, apart in ota1_settle, where SH = P1D), the Cs bottoms (CSPB, CSNB) and cmfb1's
refresh caps (TP, BP, TN, BN). The decks gave .ic to SP, SN, the Cr bottoms and the OTA's inputs
and outputs, not to the Cs bottoms or the refresh caps, where only the off switches' leakage sets
a voltage. With .ic on the four refresh-cap nodes alone, integ1_offset's transient operating
point converged at ss_cold (scratch runs); with .ic on the Cs bottoms alone it still fell back.
ota1_settle also ran a separate `op` for isink_tail, and a separate op ignores .ic, so it fell
back at tt and ss_cold whatever the .ic lines held.

Fix: benches/integ1_tb.inc (integ1_offset, referral, aging, the stress table) and
benches/ota1_settle.sp give .ic to every such node, at the level reset and phase 1 give it: Cs
bottoms at the input, refresh-cap bottoms at VOCM, their tops at 0.3 V (VBCM reads 0.30-0.32 V at
tt, ss_cold and ff_hot). ota1_settle reads isink_tail from the transient's first point, its
operating point with reset held (the sink's and the tail's ids saved in the transient), in
place of the separate `op`.

Runs (`signoff sim signoff/tetdrift.toml BENCH --corner C --samples 0`, before on commit 6debee5,
after with the fix; drawn ota1, cmfb1 and caps1 extracted, bias and tg schematic):

| bench, corner | operating point before | after | figures before | figures after |
|---|---|---|---|---|
| integ1_offset tt | gmin stepping | gmin stepping | vos_uv -0.27662, a1 0.25003, drift_uv -0.069164 | -0.27748, 0.25003, -0.069377 |
| integ1_offset ss_cold | transient fallback | gmin stepping | -0.1696, 0.25002, -0.042403 | -0.16886, 0.25002, -0.042218 |
| integ1_offset ff_hot | gmin stepping | Newton | -0.92718, 0.24996, -0.23176 | -0.92602, 0.24996, -0.23147 |
| ota1_settle tt | transient fallback (op and tran) | gmin stepping | settle_err 1.1993e-06, slew_vus 343.71, step_v -0.25015, isink_tail 1.2718 | 1.1993e-06, 343.72, -0.25015, 1.2718 |
| ota1_settle ss_cold | transient fallback (op and tran) | gmin stepping | 9.1962e-05, 235.25, -0.2501, 1.2747 | 9.1962e-05, 235.27, -0.2501, 1.2747 |
| ota1_settle ff_hot | Newton | Newton | 5.5981e-06, 349.08, -0.25009, 1.2738 | 5.5981e-06, 349.08, -0.25009, 1.2738 |

The figures move by less than 0.002 uV (vos_uv) and at most 0.02 V/us (slew_vus). `referral` at tt
(125 C) reads ratio 1.0017 before and after; `aging` at tt, 1.32 V, 125 C reads the same anchors
(54.991 and 49.992/49.993 mV) and dvos_ratio 1.0186 before and after.

Not fixed: where the log says "gmin stepping" the operating point is still not plain Newton.
Dynamic gmin stepping is a DC continuation that ends at the circuit's own gmin with the .ic held,
not the transient fallback. Scratch runs with every floating node pinned still needed it at tt
and ss_cold, and needed it or not by chance as the .ic values changed. Newton alone converged
(ota1_settle, ss_cold) with itl1 = 1000 (default 100), or with .nodeset on the replica loop's
nodes (GR, RF, RL, RT) or on VBCM and CMC at their converged values; not with itl1 = 300
(ota1_settle at tt, integ1_offset at ss_cold), with .nodeset on VBCM at 0.3 V, with .nodeset on
the bias cell's nodes, or with ideal currents in place of the bias cell. That points to OTA1's
VBCM replica (a regulated cascode around a diode) rather than a floating node; no .nodeset or
itl1 was added to the benches.
