# clkgen: gap and P-to-PD advance too short in the first cut

Seen: with L = 1 um inverters the non-overlap gap was 1.47 ns at tt (limit 3 ns), and the
P-to-PD spare time 1.3 ns (limit 1 ns, too little margin).
Cause: short-channel inverters are too fast to make nanosecond delays.
Fix: L = 2.5 um in the gap chain (6.3-7.4 ns over the three corners) and L = 1.5 um in the
P-to-PD chain (2.7-3.1 ns), `benches/clk.sp`.

Superseded (issue 6, third session): each delay is now one slow inverter (L = 4 um for the
advance, L = 8 um for the gap); docs/notes/clkgen-stages.md.
