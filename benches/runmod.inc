* runmod.inc: the ngspice control block that runs a short whole-modulator transient of
* tetdrift_tb.inc (cm_release, dac_order: 17 and 25 cycles; the long decks run in segments through
* benches/runseg.inc). Included by the deck after its .control block of `save` lines and before the
* blocks that measure (control blocks run in the order they stand).
* A run that stops short of tstop ('Timestep too small': docs/notes/transient-cost.md) is run again
* from the start with other settings, each of which takes another path through the clock edges:
* trtol 7 with a 10 ns step limit, then trtol 7 with 5 ns; reltol stays 1e-4 (a looser reltol let
* latches take wrong states: docs/notes/transient-cost.md). Every figure comes from the
* last, complete attempt; `attempts` says which it was, and the cost counts (ngspice's, cumulative
* over the attempts) include the stopped ones.
* A run that no attempt completes leaves tlast short of tstop: its measures fail, and so its row.
.control
run
let attempts = 1
let tlast = time[length(time)-1]
if tlast lt tstopv - 1n
  echo "attempt 1 stopped at $&tlast s; attempt 2: trtol 7, 10 ns step limit"
  option trtol=7
  tran 5n $&tstopv 0 10n
  let attempts = 2
  let tlast = time[length(time)-1]
end
if tlast lt tstopv - 1n
  echo "attempt 2 stopped at $&tlast s; attempt 3: trtol 7, 5 ns step limit"
  tran 5n $&tstopv 0 5n
  let attempts = 3
  let tlast = time[length(time)-1]
end
* Cost (review C1): ngspice's own counts, and the clock cycles simulated (reset included);
* benches/costs.py turns them into iterations and timepoints a cycle.
rusage all
let cycles = tlast*512k
echo "cycles = $&cycles"
echo "attempts = $&attempts"
.endc
