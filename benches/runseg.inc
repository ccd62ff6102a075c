* runseg.inc: the ngspice control block that runs one segment of a long whole-modulator transient
* (mod_dc, testmode) for benches/modseg.py, which strings the segments together.
* Included by the deck after its .control block of `save` lines.
*
* A segment starts at absolute time tck0 (0 for the first; else a checkpoint of an earlier segment,
* whose node voltages benches/modseg.py includes as .ic lines) and runs to tstop (relative to its
* start). On the way it pauses at each checkpoint, (n + 1/4) T absolute for n = 12, 16, 20, ...,
* the middle of phase 2 (CLK low, nothing switching), and writes every node voltage there with
* wrnodev, so that a later segment can start from it when this one stops on 'Timestep too small'
* (docs/notes/transient-cost.md). The checkpoints go to cka.ic and ckb.ic in turn, so that the one
* before the last is still there (benches/modseg.py picks the file by the time wrnodev records in
* it): a transient that stops on the step right after the first point past a checkpoint time
* returns like a pause, and benches/modseg.py does not start from such a checkpoint. A segment that reaches tstop writes one there too. It
* prints each checkpoint's absolute time as ck_abs, the end it reached as seg_end_abs, writes its
* saved vectors to seg.txt and prints ngspice's own cost counts. ('stop when time > $&tc' reads tc
* to six digits, so a pause can come up to half a nanosecond before tc: hence tc - 1n below.)
.control
set wr_singlescale
set wr_vecnames
let tclkv = 1/512k
let ckn = 12
while (ckn + 0.25)*tclkv lt tck0v + 1n
  let ckn = ckn + 4
end
let tc = (ckn + 0.25)*tclkv - tck0v
let ckpar = 0
if tc lt tstopv - 1n
  stop when time > $&tc
end
run
let tl = time[length(time)-1]
while tl ge tc - 1n and tl lt tstopv - 1n
  if ckpar eq 0
    wrnodev cka.ic
  else
    wrnodev ckb.ic
  end
  let ckpar = 1 - ckpar
  let ck_abs = tl + tck0v
  print ck_abs
  delete all
  let ckn = ckn + 4
  let tc = (ckn + 0.25)*tclkv - tck0v
  if tc lt tstopv - 1n
    stop when time > $&tc
  end
  resume
  let tl = time[length(time)-1]
end
if tl ge tstopv - 1n
  if ckpar eq 0
    wrnodev cka.ic
  else
    wrnodev ckb.ic
  end
  let ck_abs = tl + tck0v
  print ck_abs
end
let seg_end_abs = tl + tck0v
print seg_end_abs
wrdata seg.txt all
rusage all
.endc
