# clkgen: its gate stages cost half the whole-modulator transient

Seen (issue 6, third session): in the 17-cycle whole-modulator deck at tt, the first clkgen cost
about 1,700 of the 3,600 Newton iterations a cycle: the same deck with ideal bench phases of
clkgen's timing took 1,928 (docs/notes/transient-cost.md, attempt 5). Almost none of it was in the
output drivers: each internal gate that switches at its own time adds its own run of short steps,
and the first clkgen had sixteen internal nodes a phase in series: a two-inverter input buffer,
three L = 1.5 um inverters and a squaring inverter for the P-to-PD advance, and five inverters
for the gap. The slow long-channel inverters were the dearest.

Cause: delays built as chains of many stages, each stage an event of the transient.

Fix: `ip/clkgen.spice` builds each delay from one slow inverter (L = 4 um for the advance into a
squaring inverter, L = 8 um for the gap), takes the gap from PD's own loaded output node as before
but through a three-input NAND (CLK or CKB, the other phase's PDB, and the slow inverter's output),
and drives phase 1's NAND from the CLK pin itself (one input inverter for CKB). Eleven internal nodes
a phase. benches/clk.sp: gap 5.4-7.3 ns, advance 1.75-2.4 ns, edges under 1.1 ns over tt, ss_cold
and ff_hot (the first clkgen: 5.9-7.3, 2.6-3.0, under 1.0); dac_order's rows met at trtol 7 at the
three corners (signoff sim, this session). Cost: 3,171 iterations a cycle against 3,632 at trtol 7,
1,949 against 2,450 at trtol 40. The two slow inverters still cost about 570 iterations a cycle
(clkgen alone at trtol 100); an asymmetric delay (slow only on the edge that needs it) was thought
of and not tried.

Seen with it: the planted fault tests/faults/clock_gap_removed.patch was written against the first
clkgen's gap chain and no longer applied (the faults check of the CI run of 1ee4f05 failed on it).
Fix: the patch now sets the two gap inverters to L = 0.13 um (benches/clk.sp: gap_min -0.13 ns at
ff_hot, limit 3 ns), caught in the CI run of a6eb2fc.
