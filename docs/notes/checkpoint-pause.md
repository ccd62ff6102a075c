# A checkpoint pause flipped the comparator's latch (review D9)

**Seen.** `make modulator CORNER=sf VDD=1.08 TEMP=0` (fresh clone of 6debee5, review D9): after a
stop, segment 2 went on from a checkpoint at the reference settings, and in cycles 252 and 284,
each holding a checkpoint pause, x1 stepped +156 mV (the DAC of a 0) while BS showed a 1; the run
read 0.2734 at 0.25 FS. The notes of attempt 5 (docs/notes/transient-cost.md) had seen the same at
trtol 40, 70 and 200: in segments started from a checkpoint, the SR latch at mid-rail or in the
wrong state after pauses; never in segments from t = 0.

**Reproduced** (scratch runs of the mod_dc deck at tt, trtol 40 with 50 ns, the cells of signoff's
tt run with the drawn caps1, cmfb1 and ota1 extracted, one ngspice thread, outside signoff; the
checkpoint runner of benches/runseg.inc as it was: `stop when time > tc`, `wrnodev`, `resume` at
(n + 1/4) T every 4 cycles):

| Run | Start | Pauses | Wrong cycles (x1 step against its bit) |
|---|---|---|---|
| A | t = 0 | n = 12, 16, ..., 36, wrnodev at each | none in 30 cycles |
| B | A's checkpoint at 12.25 T (.ic lines) | n = 16, ..., 36, wrnodev at each | 8, 16, 24 (the pauses at n = 16, 24, 32): each off by 0.25 V, the full DAC step |
| D | as B | the same pauses, no wrnodev | the same three cycles, the same figures |
| G | A's checkpoint at 16.25 T | n = 20, ..., 36 | none; its bits equal A's |

In B the flip comes in the first step after the pause (0.3 ns): the comparator's Q and QB, BS and
every ctrl node that follows Q (the DAC selects DP, DN and their drivers) change together, while no
input of the latch (RSTB, STB, CLK) moves by more than 50 mV (E: B's first 8 cycles again with
every node saved). The
Newton solution of that step lands in the latch's other stable state, and the truncation-error
check accepts it. wrnodev plays no part (D equals B). (Cycle k after release is [(8 + k) T,
(9 + k) T), so the pause at (n + 1/4) T lies in cycle n - 8.) ngspice's resume passes through its job
set-up again (CKTdoJob), which for a transient applies the .ic lines anew (CKTic); in a segment
started from a checkpoint those lines hold every node, the latch's included, at the checkpoint's
state, which fits the flips toward Q = 0 (B's checkpoint state) seen in B. That path was read in
ngspice's source, not shown by a run; G, whose checkpoint holds Q = 1, had no flip in its two
chances, so the pull toward the checkpoint's state is not certain.

**Fix.** No pause inside a segment any more (benches/runseg.inc, benches/modseg.py): each segment
is a run of its own from a checkpoint (or t = 0) to the next checkpoint, every 16 cycles at
(n + 1/4) T, n = 12, 28, 44, ..., where it writes its node voltages with wrnodev and ends; the next
segment starts from them as .ic lines in a new ngspice run. A segment that stops is run again
from its own start a level up the ladder (trtol 7 with 20 ns, then 10 ns), and the one after goes
back to the deck's settings. A 54-cycle run of the same deck in four such segments (from t = 0,
then from 23.9, 55.2 and 86.4 us) reproduced A's 30 bits and had no wrong cycle, at 2,126
iterations a cycle against A's 2,103 (the new starts cost about 1 %).

**Guard.** Every long run (mod_dc, testmode and the model bench's transistor run) now checks each
cycle's x1 step against the bit that drives it (benches/modseg.py, `wrong_cycles`: a step more than
10 mV off A1 (u - y), where a wrong DAC is 250 mV off and a half-set latch about 125 mV) and prints
the count; project rows hold it at 0, and `make modulator` and `make testmode` print it.

**The sf run again** (`make modulator CORNER=sf VDD=1.08 TEMP=0`, commit after 6debee5 with the
runner above, this machine under load, 1,809 s): first without the per-segment check, 21
segments, two stops (264.7 and 321.3 us, each stretch run again at trtol 7), one wrong cycle (270,
x1 39 mV off: one 1 ns step over CLK's whole rising edge at trtol 40 let the SR latch take its next
state before P2D fell; no pause and no stop in that segment), corrected mean 0.251201, bitstream
mean 0.2500. Then with the check: the same two stops, segment 20 took the same wrong cycle and was
run again at trtol 7; 22 segments, 0 wrong cycles, corrected mean 0.249977 (DC gain error
-0.009 %), bitstream mean 0.2500 (D9's run read 0.2734), 2,620 iterations a cycle.
