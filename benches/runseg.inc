* runseg.inc: the ngspice control block that runs one segment of a long whole-modulator transient
* (mod_dc, testmode) for benches/modseg.py, which strings the segments together.
* Included by the deck after its .control block of `save` lines.
*
* A segment starts at absolute time tck0 (0 for the first; else the end of the segment before,
* whose node voltages benches/modseg.py includes as .ic lines) and runs without a pause to tstop
* (relative to its start): the next checkpoint, (n + 1/4) T absolute for n = 12, 28, 44, ... (the
* middle of phase 2, CLK low, nothing switching), or the run's end. There it writes every node
* voltage with wrnodev (ck.ic), the next segment's start. It never stops and resumes inside a
* segment: in segments started from a checkpoint, the first step after a `stop when` pause and
* `resume` flipped the comparator's SR latch and the DAC selects of the pause's cycle in some
* pauses (review D9, docs/notes/checkpoint-pause.md; ngspice's resume passes through its job
* set-up again, which applies the .ic lines anew: the likely path, not shown).
* It prints the end it reached as seg_end_abs, writes its saved vectors to seg.txt and prints
* ngspice's own cost counts.
.control
set wr_singlescale
set wr_vecnames
run
let tl = time[length(time)-1]
if tl ge tstopv - 1n
  wrnodev ck.ic
end
let seg_end_abs = tl + tck0v
print seg_end_abs
wrdata seg.txt all
rusage all
.endc
