# cmp_offset: 'Timestep too small' at a strobe on the comparator's tail node

Seen: the first cut of `benches/cmp_offset.sp` stopped at tt with no mismatch, on
'Timestep too small ... trouble with node "xc.ts"'. That cut was the `cmp` cell alone, a
512 kHz strobe and a slow differential ramp, run with gear, reltol 1e-4 and a 20 ns step limit.
The stop fell exactly at a CLK rise: strobe 155 with 0.5 ns clock edges, strobe 35 with 1 ns
edges. The inputs were 12-68 mV apart there, far from a balance.

Tried, each on the stopping runs (helper runs, scratch copies of the deck):
1. `.option rshunt=1e12`: the run with no mismatch went through, but 3 of the first 20 mismatch
   samples at tt stopped the same way (sample 16 at strobe 8, sample 4 at strobe 148, sample 9
   as well).
2. `.option itl4=100`, with no shunt: those 3 samples went through, but the run with no
   mismatch still stopped at strobe 155.
3. `gmin = 1e-10` changed nothing (the same stop times). A 10 or 50 ns step limit, a 0.3 ns
   clock delay or `abstol = 1e-11` let single runs through. None of these is shown to be a cure.

Cause: not found in the cell. Two things are known. The tail node TS has no DC path while CLK is
low: it floats near 0.56 V at tt, where the pair's subthreshold current meets the tail switch's
leakage. And each stop comes at the CLK breakpoint reached by a long step, which fits what
`docs/notes/transient-cost.md` saw in the whole modulator (stops at P1's rise, the comparator's
strobe).

Fix in the bench: a source that drives only a resistor puts breakpoints 3 ns and 2 ns before each
CLK rise (and 2 ns and 1 ns before each fall), so the simulator comes into each clock edge in
short steps. Signoff's own tolerances are kept. With it, the run with no mismatch at tt, ss_cold
and ff_hot and all 50 mismatch samples at tt ran through, about 13,000 strobes in all.

In the cell (the lead's, being changed for review C2): a precharge or a clamp on TS while CLK is
low would give the node a DC path. Whether that removes the stop is not tested.
