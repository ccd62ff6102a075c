# clkgen and ctrl: weak keepers made the whole modulator fragile and slow

Seen: the first clkgen and ctrl made each complementary pair from one node through an inverter and
an always-on tg, with weak cross-coupled inverters tying the two pre-driver nodes. On the whole
modulator the operating point failed ('Timestep too small; initial timepoint', node xdut.tmib)
at reltol 3e-4 and 1e-3, and the two cells held 172 of the 379 transistors.
Cause: each keeper pair is a bistable loop that the operating point and each Newton step must
resolve; they added devices without adding function.
Fix: the keepers were taken out (36 transistors). The tg path still aligns the complements:
`benches/clk.sp` read a skew of 0.036 ns at tt afterwards, gaps and advance unchanged.
