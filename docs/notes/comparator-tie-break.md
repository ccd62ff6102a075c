# Comparator tie-break hysteresis: tried, taken out

Why it was tried: review C2 traced the test-mode stop at ss_cold, 0.6 V (112.316 us, a strobe) to
a strobe on exactly balanced inputs, and asked for a circuit fix that holds on the symmetric
schematic with a zero input. A state-dependent imbalance (hysteresis from the previous decision)
gives such a strobe a defined winner while keeping the schematic mirror-symmetric.

What was built and measured (scratch ramp runs of `cmp` alone, strobed at 512 kHz, a slow
differential ramp up and back down, trip points read from the decisions; no signoff run):

| Tie-break devices | tt | ss_cold | ff_hot |
|---|---|---|---|
| nMOS 0.15/10 um from each pair drain to the tail, gate on Q (or QB) | anti-hysteresis, over 5 mV (toggles every strobe) | | |
| the same, 0.15/1 um | hysteresis +-22 mV | | |
| the same, 0.15/3 um | anti-hysteresis, about 19 mV | | |
| a 0.15/1.5 um copy of each input device, switched in by Q (or QB) through a 0.15/0.13 um switch | +-1.4 mV | +-2.2 mV | +-2.0 mV |
| the same copy, 0.15/4 and 0.15/5 um | anti-hysteresis, over 2 mV | anti-hysteresis, over 1.2 mV | anti-hysteresis, over 2 mV |

Cause of the failure: two effects of opposite sign. The extra device's current favours the side that
won last time (hysteresis); its channel charge loads that side's drain and slows it (anti-hysteresis).
Which one wins swings with the device length, so no size gives a small effect of one sign at every
corner. The one usable size (0.15/1.5 um, +-1.4 to +-2.2 mV) puts the trip points outside the
+-1 mV decisions that row `cmp_decide` requires, and easing that row is not an option.

What decided it: with the reset latch and strobe gate of review C2 in `ctrl` and the clock drivers
sized for their real loads (review C7), the test-mode deck at ss_cold, 0.6 V ran 64 cycles (55 after
release, past the old stop in cycle 49) at signoff's settings both with and without the tie-break
(258,740 and 258,672 Newton iterations; scratch runs of the whole modulator, not signoff runs). Stops at
looser settings still fell at strobes with the tie-break in place (three of the scratch runs in
docs/notes/transient-cost.md). So the tie-break showed no benefit that outweighs its cost, and `cmp`
keeps its symmetric first-cut latch.

Fix: none in `cmp`; the comparator is strobed only out of reset (review C2) and the transient's
stops are handled as docs/notes/transient-cost.md says.
