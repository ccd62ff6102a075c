# Whole-modulator transients: cost, and 'Timestep too small'

## What was seen (first circuit, issue 2)
At signoff's settings (gear, reltol 1e-4, 20 ns step limit) a 297-cycle run took about 4,000 Newton
iterations a cycle, 35 minutes; looser settings stopped with 'Timestep too small' at clock edges, and
one of ten 297-cycle sign-off runs stopped at signoff's settings too (testmode at ss_cold, 0.6 V,
112.316 us). CI took 343 CPU-minutes (review C1). Earlier trials, kept from the first cut: gear at
reltol 1e-3 to 2e-4, trapezoidal integration (ringing of +-6 mV on the clock lines), gear order 1,
a 200, 100 or 50 ns step limit, gmin 1e-10, looser abstol/vntol, itl4 = 100, narrower test-mode
mux switches, the kit's GIDL model (swgidl) or gate current (swigate) off in a scratch copy of the
cards, and the test-mode mux removed: each moved the stops, none removed them.

## What the stop looks like
Once Newton fails at a time point, no smaller step converges: ngspice cuts the step to 1e-19 s and
gives up after about 1,100-1,400 iterations on that point. The node it names (xdut.tmib, xdut.ap)
is the first non-source node of the netlist, so the failure is not local to it. A first stop
follows a long accepted step: at the CLK source's breakpoints (exactly 10.5 T, 14 T, 23 T, 37 T in
the runs below), at the comparator's strobe (9-11 ns after a CLK rise), after P2D's fall, or, with a
bench-side smooth clock that has no breakpoints, in quiet stretches of the reset cycles.

## Bisection (issue 6, part 1; scratch decks, cm_release's 17 cycles at tt, reltol 1e-3)
Each line is one run of the whole-modulator harness with parts replaced by bench-side ideal ones.

| Variant | Result |
|---|---|
| whole modulator, smooth bench clock, 200 ns limit | stops at 0.88 us (reset, nothing switching) |
| no comparator (Q held low) | stops |
| no comparator, no second integrator | stops |
| ... and no test-mode mux | stops |
| ... and ctrl replaced by ideal controlled sources | stops |
| ... and clkgen's outputs buffered by ideal sources (its load removed) | stops |
| clkgen, ctrl and bias, no first integrator | runs (568 iterations a cycle) |
| first integrator and bias with ideal smooth phases (3 ns edges), no clkgen | runs (269 iterations a cycle) |

So the stops need clkgen-shaped phases (sub-nanosecond edges) on the first integrator's switches;
neither part stops alone.

Ruled out on the way (each a scratch run that still stopped at the same point or nearby): the
cap_cmim model's 55 mOhm series resistor (removed in a scratch copy of the cards); the MOS
model's impact ionisation (swimpact = 0); its induced-gate-noise network (swign = 0: identical
iteration counts, so it plays no part in a transient); a discontinuity at Vds = 0 (a single device
swept through 0 and held at exactly 0 V: smooth, no NaN); 1 TOhm or 1 GOhm shunts (rshunt);
stricter pivoting (pivrel 0.1, 0.5, pivtol); the KLU solver (it ran one case through and stopped
two of the long ones within eight cycles). A 0.1 fF shunt capacitor on every node (cshunt) ran
one failing case through and stopped another. Not found: the element whose evaluation makes Newton
fail at any step; the kit's PSP source has no voltage limiting ($limit), so a Newton iterate after
a long step is not bounded, which fits but was not shown.

## What was mended in the circuit
- Review C2: ctrl latches RSTN while P2 is high and gates P1 into the comparator's strobe STB, so
  there is no strobe in reset and reset is released only in phase 2 (benches/cmp.sp, row
  `release_order` on dac_order).
- Review C7: the clkgen and ctrl drivers are sized for their real loads (about 50-220 fF; edges
  0.6-1.0 ns into them, benches/clk.sp) instead of 0.5 pF (0.1 ns edges). With them the tt
  reproducer at reltol 1e-3 (a stop at 18.5645 us) ran through, at 1,774 iterations a cycle.
- The comparator's latch and its strobe were the commonest place of a stop (5 of 9 stops in
  129-cycle scratch runs at reltol 1e-3 to 3e-4 fell at a strobe). Load capacitors on the latch
  outputs (2/2 um nMOS gates) and on STB (1/2 um) slow the decision at 1 mV to 1.6 ns at tt and
  4.5 ns at ss_cold (10 ns allowed). At reltol 3e-4 and a 50 ns limit, three 129-cycle runs that
  stopped in two of three cases without them (mod_dc at ff_hot after 29 cycles, testmode at
  ss_cold, 0.6 V after 99) all ran through with them (mod_dc tt and ff_hot, testmode ss_cold 0.6 V:
  3,050, 2,900 and 2,930 iterations a cycle).
- A tie-break hysteresis in the comparator was tried and taken out (docs/notes/comparator-tie-break.md).

## A stop that cost a whole run (issue 6, part 1, second session)
Until commit 9e624c7 a stopped run was run again from t = 0 (benches/runmod.inc), so a stop late
in a 297-cycle run doubled its cost: testmode at tt, 0.6 V took 53 of its 60 minutes in the
sign-off run of 43744d1. The CI run of 9e624c7 ended SIGNOFF FAIL ('failed: spec': a row not on
signoff/pending) after 85 minutes; the part of its output on record (`issues ci`, its last lines)
does not show which row. Both ways a long run can fail that way were seen: the time-out above, and a
run whose every attempt stops (mod_dc at tt, 1.08 V, in this session's reference runs: attempt 1
stopped at 256.8 us, attempt 2 at 57.6 us; the run was stopped by hand).

## The segmented run
The long decks (mod_dc, testmode) now run in segments (`benches/modseg.py`, the control block
`benches/runseg.inc`). A segment pauses at checkpoints, (n + 1/4) T for n = 12, 16, 20, ... (the
middle of phase 2, nothing switching), and writes every node voltage there with ngspice's
`wrnodev`; when it stops, the next segment starts from its last checkpoint: the checkpoint's .ic
lines after the deck's, and the clock and RSTN in absolute time (`tck0` in
`benches/tetdrift_tb.inc`). So a stop costs at most the four cycles since the checkpoint and one
restart. A start from a checkpoint takes another path through the edges; where it stops again
before its first checkpoint, the next one steps up a ladder (a 10 ns limit, then reltol 3e-4
with 50 ns) for two checkpoints and hands back. The
figures are measured in Python from the joined segments (the meas lines they replace read the
same instants and the same trapezoidal mean); the cost is ngspice's counts over every segment.

Checked: a restart reproduces the uninterrupted run (tt, reltol 1e-3, trtol 15, 100 ns, 40 cycles, one checkpoint
at 25.25 T: OTA1's output at the next cycle ends within 1.5 uV, the bits the same); ngspice's
snapshots (snsave, snload) restore a run exactly, but its options cannot be changed on resume, so
they cannot take a stopped run through the edge on other settings, and are not used.
Three faults of the first cut, found in these runs and mended: ngspice's messages (stderr) cut
into the printed checkpoint times (stdout) in one log, so that a checkpoint went uncounted and a
restart took the one before (two mod_dc runs at ff_hot, left out of the table below; for every
run in the table each restart's checkpoint file was checked against the time wrnodev records in
it); the logs are now two files and the checkpoint file is picked by that time. A transient that
stops on the step right after the first point past a checkpoint time returns as if paused there:
such a checkpoint is not used (checkpoints go to two files in turn, so the one before is still
there). And `stop when time > $&tc` reads tc to six digits, so a pause can come just before tc:
the control block allows 1 ns.

## Settings
`benches/tetdrift_tb.inc` holds the settings of all four whole-modulator decks: signoff's own
(gear, reltol 1e-4, trtol 7) with a 20 ns step limit. The long decks run in segments (above); the
short ones (cm_release, dac_order: 17 and 25 cycles) keep the retry from the start
(`benches/runmod.inc`: 10 ns, then reltol 3e-4 with 50 ns). All four run through
`benches/modrun.py` (signoff's command-bench form), because signoff voids a plain deck's run on a
stop message even when the run completes.

With stops cheap, cheaper settings were tried on cost and accuracy alone. Each row is one
297-cycle run in segments on the cells of this commit (drawn caps1 and cmfb1 extracted, signoff's
header and netlist of the corner), one ngspice thread, outside CI, by a scratch driver that calls
benches/modseg.py with the first settings replaced. "Reference" is the same deck at signoff's
settings: mod_dc from `signoff sim signoff/tetdrift.toml mod_dc` at 9e624c7 (one piece, no stop;
its 256 bits are the same at tt, ss_cold and ff_hot), testmode from the sign-off run of 42f402e
(README). Two rows are left out: two mod_dc runs at ff_hot whose restart took the wrong
checkpoint (the first fault above).

| Settings (reltol, trtol, limit) | Run | Restarts | Iterations a cycle | Mean | Reference mean | Mean moved by |
|---|---|---|---|---|---|---|
| 1e-3, 15, 100 ns | mod_dc tt | 5 | 1,617 | 0.2422 | 0.2422 | 0 |
| 1e-3, 15, 100 ns | mod_dc ss_cold | 4 | 1,558 | 0.2422 | 0.2422 | 0 |
| 1e-3, 15, 100 ns | testmode ss_cold, 0.6 V | 3 | 1,538 | 0.0625 | 0 | 8/256 |
| 3e-4, 15, 100 ns | mod_dc ff_hot | 3 | 2,399 | 0.1875 | 0.2422 | 7/256 |
| 3e-4, 15, 100 ns | testmode ss_cold, 0.6 V | 3 | 2,322 | 0.0234 | 0 | 3/256 |
| 3e-4, 15, 100 ns | testmode tt, 0.6 V | 0 | 2,393 | 0.0078 | 0 | 1/256 |
| 1e-4, 40, 50 ns | testmode ss_cold, 0.6 V | 0 | 2,429 | 0.0078 | 0 | 1/256 |
| 1e-4, 40, 50 ns | testmode tt, 0.6 V | 1 | 2,564 | 0.0078 | 0 | 1/256 |
| 1e-3, 7, 20 ns | testmode ss_cold, 0.6 V | 5 | 2,154 | 0 | 0 | 0 |
| 1e-3, 7, 20 ns | testmode tt, 0.6 V | 2 | 1,982 | 0.1094 | 0 | 14/256 |
| 1e-3, 7, 20 ns | testmode ff_hot, 0.2 V | 0 | 1,842 | 0.0078 | 0 | 1/256 |
| 1e-3, 7, 20 ns | testmode tt, 0.2 V (through benches/modrun.py, as signoff runs it) | 3 | 2,010 | 0.0078 | 0.0078 | 0 |
| 1e-3, 7, 20 ns | mod_dc tt | 1 | 1,954 | 0.3281 | 0.2422 | 11/256 (bits apart from cycle 125) |
| 1e-3, 7, 20 ns | mod_dc ff_hot | 1 | 1,874 | 0.2500 | 0.2422 | 1/256 (bits apart from cycle 125) |

(A mean moves by 2 bits in 256 for each bit that turns; "1/256" is one bit.) Every setting
cheaper than signoff's own moved some mean by more than the issue's 2/256, some by far more than
the locked test-mode limit of 0.012 (3/256): the run at reltol 1e-3 and 20 ns at tt shows bursts of
ones (111110001111111) in the idle tone from about cycle 125, which the reference does not. So
the decks keep signoff's settings, and the segments serve only to make a stop cheap.

The cost rows (`mod_dc_iter`, `testmode_iter`: at most 1,500 iterations a cycle) are therefore
not met; they stand on `signoff/pending` with their measured figures, and so does `ci-cost`.
Attempts on the cost (each recorded above or in the tables):
1. Looser tolerances on the first circuit (reltol 1e-3, 2e-3, trtol 15, abstol 1e-10, gmin
   1e-10, vntol 1e-5, KLU): 1,300-1,900 iterations a cycle in the 17-cycle bench, but stops in most
   129-cycle runs.
2. Longer step limits (50, 100, 200 ns) at reltol 1e-3 and 3e-4: the quiet half cycles cost less
   (about 40 of 170 timepoints a half cycle came from a 20 ns limit), but stops at breakpoints rose.
3. Circuit mends (C2 latch, C7 drivers, comparator loads): fewer stops at reltol 3e-4 (three of
   three 129-cycle runs through), about 3,000 iterations a cycle there; still over 1,500.
4. The segmented run, which makes a stop cost a few cycles, with cheaper settings (table above):
   1,540-2,560 iterations a cycle, but every cheaper setting moved some bitstream mean by more
   than 2/256.

## Attempt 5: the clock generator and trtol (issue 6, third session)

### Where the timepoints and iterations went
Scratch runs of the cm_release-length deck (17 cycles, tt, the cells of commit 5b97c23 with the
drawn caps1, cmfb1 and ota1 extracted, one ngspice thread, outside signoff). "Ideal phases" replaces
clkgen by bench-side pulse sources with its timing and 0.8 ns edges; "ideal pre-drivers" keeps
clkgen's eight output drivers and drives their inputs from such sources.

| Circuit | trtol, limit | Iterations a cycle | Accepted / rejected timepoints a cycle | Seconds a cycle |
|---|---|---|---|---|
| first clkgen | 7, 20 ns | 3,632 | 734 / 260 | 7.05 |
| first clkgen | 40, 20 ns | 2,450 | 412 / 131 | 5.31 |
| ideal phases | 7, 20 ns | 1,928 | 482 / 114 | 3.35 |
| ideal phases | 40, 50 ns | 1,152 | 270 / 47 | 1.82 |
| ideal pre-drivers | 40, 50 ns | 1,285 | 297 / 62 | 1.99 |
| new clkgen | 7, 20 ns | 3,171 | 642 / 221 | 5.70 |
| new clkgen | 40, 50 ns | 1,949 | 310 / 106 | 3.19 |
| new clkgen | 100, 50 ns | 1,478 | 194 / 66 | 2.87 |
| new clkgen | 200, 100 ns | 897 | 112 / 31 | 1.86 |

Nine tenths of the timepoints fall in the 30 ns after each CLK edge (about 340 an edge at trtol 7);
the quiet rest of a half cycle takes the 20 ns limit's 50. The first clkgen cost about 1,700 of
the 3,600 iterations a cycle against ideal phases, nearly all of it before its output drivers
(ideal pre-drivers add about 130): each gate that switches at its own time is an event of its
own, and the slow long-channel delay inverters cost the most (clkgen alone with its loads, 40
cycles at trtol 100: 1,346 iterations a cycle; with the advance delay's inverter at L = 0.13 um,
981; with the gap's, 1,138). The new clkgen (docs/notes/clkgen-stages.md) has one slow inverter a
delay and no input buffer: 3,171 against 3,632 at trtol 7. ngspice's itl4 (4 to 15), vntol and
abstol changed nothing; backward Euler (maxord 1) cost three times as much.

### Accuracy: the reference against looser trtol
297-cycle runs by `signoff sim` on the new clkgen (drawn cells extracted, each deck's own
folder), against the reference (reltol 1e-4, trtol 7, 20 ns). "Wrong cycles": cycles whose step of
OTA1's output x1 differs by more than 1 mV from the one its bit calls for (at 0.25 FS, -93.75 mV
after a one and +156.25 mV after a zero); in every reference run the steps agree within 0.03 mV.

| Run | Settings | Iterations a cycle | Restarts | Mean | Wrong cycles | Bits that differ from the reference (first) |
|---|---|---|---|---|---|---|
| mod_dc tt | reference | 3,406 | 0 | 0.2422 | 0 | - |
| mod_dc ss_cold | reference | 3,309 | 0 | 0.2422 | 0 | - |
| mod_dc ff_hot | reference | 3,935 | 5 | 0.2422 | 0 | - |
| testmode tt, 0.2 V / 0.6 V | reference | - | 0 / 0 | 0 / 0 | - | - |
| mod_dc tt | trtol 40, 50 ns | 2,161 | 0 | 0.2422 | 0 | 16 (bit 77) |
| mod_dc ss_cold | trtol 40, 50 ns | 1,987 | 0 | 0.2422 | 0 | 24 (bit 165) |
| mod_dc ff_hot | trtol 40, 50 ns, first ladder | 2,415 | 5 | 0.1484 | 14 | 54 (bit 111) |
| mod_dc ff_hot | trtol 40, 50 ns, new ladder (after the stop at 302.7 us, trtol 7 to the end) | 2,871 | 1 | 0.2422 | 0 | - |
| testmode tt, 0.2 V | trtol 40, 50 ns | 2,201 | 0 | 0.0078 | - | 73 (bit 184) |
| testmode tt, 0.6 V | trtol 40, 50 ns | 2,166 | 0 | 0 | - | 0 |
| testmode ss_cold, 0.2 V / 0.6 V | trtol 40, 50 ns, new ladder | 1,983 / 2,265 | 0 / 1 | 0.0078 / 0 | - | - |
| testmode ff_hot, 0.6 V | trtol 40, 50 ns, new ladder | 2,179 | 0 | 0 | - | - |
| mod_dc tt | trtol 70, 50 ns | 1,937 | 4 | 0.2422 | 18 | - |
| mod_dc ss_cold | trtol 70, 50 ns | 1,721 | 3 | 0.2422 | 0 | - |
| mod_dc ff_hot | trtol 70, 50 ns | 1,982 | 3 | 0.2422 | 0 | - |
| mod_dc tt | trtol 200, 100 ns | 1,265 | 4 | 0.2500 | 1 | - |
| mod_dc ss_cold | trtol 200, 100 ns | 1,047 | 1 | 0.3516 | 15 | - |
| mod_dc ff_hot | trtol 200, 100 ns | 913 | 1 | 0.1875 | 9 | - |

Two ways a looser setting went wrong, each traced in a scratch rerun of a segment of the trtol 200
ss_cold run with more vectors saved:
- Within a segment: at trtol 200 the reset latch's node LN in ctrl fell from 1.08 V to 0.04 V in
  one 1.1 ns step just before P2 rose, though both of its tgs connect it to high nodes there (no
  path could pull it down): a truncation error the loose bound accepted. RSTB dipped and reset the
  comparator's SR latch, so the DAC took the opposite of the bit on BS.
- In a segment started from a checkpoint: the first steps after each pause (ngspice's stop and
  resume at a checkpoint, every four cycles) left the SR latch at mid-rail (Q 0.52 V, QB 0.53 V)
  in many pauses, at trtol 40, 70 and 200 and at the first ladder's reltol 3e-4; not in segments
  that started at t = 0, nor in the reference run that went on from checkpoints five times. The
  cause inside ngspice was not found (at trtol 200, a start with uic instead of the operating point
  did the same).

What was kept: trtol 40 with a 50 ns limit for mod_dc, testmode and cm_release (accurate in the
runs above that did not restart: means as the reference's, no wrong cycle, the bits apart only
late in the window); dac_order keeps trtol 7 with 20 ns (at trtol 200 its scratch run read
top_min_v -0.176 V against -0.067 V and a D edge inside P2D). A long run that stops goes on from
its last checkpoint at the reference's settings to its end (benches/modseg.py's ladder: level 1
trtol 7 with 20 ns, level 2 with 10 ns; reltol 1e-4 at every level), and a short deck's second and
third attempts use trtol 7 (benches/runmod.inc).

Attempt 5 on the cost rows: about 2,000-2,200 iterations a cycle at tt and ss_cold where a run does
not stop, more where it does; still over 1,500 (mod_dc_iter, testmode_iter stay on
signoff/pending). What stands between: the first integrator's and the comparator's own edges (ideal
phases at trtol 40: 1,152), clkgen's two delays (about 570 of the new clkgen's cost), and the
looser settings that would reach 1,500 (trtol 100 and over) letting latches take wrong states.

The sign-off runs of 1ee4f05 and a6eb2fc on these settings (the same counts) (README's cost table): 1,951-2,201 iterations a cycle
in the nine long runs that did not stop; 2,265 and 2,430 in testmode at ss_cold 0.6 V and ff_hot
0.2 V, and 2,871 in mod_dc and the model's run at ff_hot (the stop at 302.7 us as in the scratch
run), each of which stopped once and went on at trtol 7; the thirteen long
runs 234 and 289 CPU-minutes together, the whole CI 301 and 364 (565 before), 45:36 and 53:37
on 8 cores. No wrong cycle in
its four mod_dc runs (the check of the table above, run on its segments).

## Accuracy of the settings, first check (issue 6, part 1, first session)
Reference: signoff's settings (reltol 1e-4, 20 ns limit, the decks' first attempt today) against
reltol 3e-4 with a 50 ns limit (the third attempt's settings), mod_dc at each corner, 297 cycles,
by `python3 scripts/rundeck.py modulator` with and without `--reference`, outside CI, on the cells
of commit a04853c (schematic caps1 and cmfb1; the drawn ones were switched on later).

| Corner | Mean, reference | Mean, reltol 3e-4 | Bits that differ of 256 | First differing bit | Iterations a cycle, reference / 3e-4 |
|---|---|---|---|---|---|
| tt | 0.2500 | (its first attempt stopped at 30.27 us, 15.5 T; the second ran at the reference settings and gave the same bits) | - | - | 3,854 / - |
| ss_cold (ss, 1.08 V, 0 C, wcs) | 0.2500 | 0.2500 | 4 | cycle 279 | 3,821 / 2,789 |
| ff_hot (ff, 1.32 V, 125 C, bcs) | 0.2500 | 0.2500 | 16 | cycle 135 | 3,788 / 2,826 |

Within the issue's 2/256 on the mean at both corners compared; the bits drift apart late in the
window (a different path through the same idle tone), the mean not at all.

## Runs behind these figures
All scratch runs (not signoff runs) of the whole-modulator decks, one ngspice thread each, built
from the project's cells and decks with the kit's models at the corner named; 129 cycles
(ncyc = 120) unless said.
| Run | Circuit | Settings | Cycles | Result | Iterations a cycle |
|---|---|---|---|---|---|
| cm_release, tt | first cut | reltol 1e-4, 20 ns | 17 | ran | 4,082 (813 accepted, 309 rejected timepoints a cycle) |
| cm_release, tt | first cut | reltol 1e-3, 20 ns | 17 | stopped at 22.47 us | |
| cm_release, tt | C2 latch | reltol 1e-3, 20 ns, and each of abstol 1e-10, gmin 1e-10, rshunt 1e12, vntol 1e-5 | 17 | ran | 1,880-1,940 |
| cm_release, tt | C2 latch | reltol 1e-3, 20 ns, itl4 40 or maxord 2 | 17 | stopped at 18.5645 us (after P2D's fall) | |
| cm_release, tt | C2 + C7 drivers | reltol 1e-3, 100 ns | 17 | ran | 1,774 |
| cm_release, tt | C2 + C7 drivers | reltol 1e-3, trtol 15, 100 ns | 17 | ran | 1,443 |
| cm_release, tt | C2 + C7 drivers | reltol 2e-3, 100 ns | 17 | stopped at 24.42 us | |
| testmode, ss_cold, 0.6 V | C2 + C7, with and without a tie-break | reltol 1e-4, 20 ns | 64 | both ran past the old stop (cycle 49) | 4,043 |
| testmode, ss_cold, 0.6 V | C2 + C7 | reltol 1e-3, 100 ns | 129 | stopped at 47.86 us (a strobe) | |
| testmode, ss_cold, 0.6 V | C2 + C7 | reltol 1e-3, trtol 15, 100 ns | 129 | ran | 1,386 |
| mod_dc, tt | C2 + C7 | reltol 1e-3, 100 ns | 129 | stopped at 192.39 us (a strobe) | |
| mod_dc, ff_hot | C2 + C7 | reltol 1e-3, trtol 15, 100 ns | 129 | stopped at 72.27 us (37 T) | |
| mod_dc, tt and ff_hot | C2 + C7 | reltol 1e-3, trtol 15, 100 ns, KLU | 129 | both stopped (cycles 7 and 2) | |
| mod_dc, tt | C2 + C7 | reltol 1e-3, 20 ns | 129 | stopped at 77.16 us (a strobe) | |
| mod_dc, tt / ff_hot; testmode ss_cold 0.6 V | C2 + C7 | reltol 3e-4, 50 ns | 129 | ran / stopped at 75.2 us (a strobe) / stopped at 211.9 us (a strobe) | 3,030 / - / - |
| mod_dc, tt / ff_hot; testmode ss_cold 0.6 V | C2 + C7 | reltol 1e-4, trtol 40, 50 ns | 129 | stopped at 81.06 us (a strobe) / 44.92 us (23 T) / 17.59 us | |
| mod_dc, tt / ff_hot; testmode ss_cold 0.6 V | C2 + C7 + comparator loads | reltol 3e-4, 50 ns | 129 | all three ran | 3,050 / 2,900 / 2,930 |
| mod_dc, tt / ff_hot / ss_cold; testmode ss_cold 0.6 V | C2 + C7 + comparator loads | reltol 1e-3, trtol 15, 100 ns | 129 | three stopped (29.5 T, a strobe, 4.5 T); the fourth was stopped by hand | |
| cm_release, tt, nominal and 10 samples | final (drawn caps1 and cmfb1, new OTA1, sized ties) | reltol 3e-4, 50 ns, with the retry | 17 | 3 of 11 first attempts stopped; every run completed at the second | 2,700-2,800 (one attempt), 7,300-7,700 (two) |
| cmp alone (benches/cmp_offset.sp without its breakpoint source), tt, nominal and 20 samples | first-cut cmp / with latch loads / loads and a TS precharge | reltol 1e-4, 20 ns | 315 strobes | 2 of 21 stopped / 0 of 21 / 2 of 21 | |

## Attempt 6: segments without pauses, and trtol 100 (issue 12's D9 work, fourth session)

The pauses at checkpoints were found to flip the comparator's SR latch in segments started from a
checkpoint (docs/notes/checkpoint-pause.md), which is how attempt 5 saw trtol 70 and 200 and reltol
3e-4 go wrong "in restarted segments". With the long runs cut into 16-cycle segments that never
pause (benches/modseg.py, benches/runseg.inc), a looser trtol was tried again. 297-cycle runs of
the mod_dc deck through benches/modseg.py, outside signoff, the cells of signoff's tt run (drawn
caps1, cmfb1 and ota1 extracted), one ngspice thread each, scratch driver with the corner's
header; "wrong cycles" by benches/modseg.py's check (x1's step against its bit, 10 mV).

| Settings (reltol, trtol, limit) | Corner | Iterations a cycle | Accepted timepoints a cycle | Stops | Mean | Corrected mean | Wrong cycles |
|---|---|---|---|---|---|---|---|
| 1e-4, 7, 20 ns (reference) | tt | 3,389 | 680 | 0 | 0.2422 | 0.250079 | 0 |
| 1e-4, 7, 20 ns (reference) | ss_cold | 3,312 | 666 | 0 | 0.2422 | 0.250076 | 0 |
| 1e-4, 7, 20 ns (reference) | ff_hot | 3,835 | 722 | 3 | 0.2422 | 0.250078 | 0 |
| 1e-4, 100, 50 ns | tt | 1,825 | 242 | 1 | 0.2422 | 0.250092 | 0 |
| 1e-4, 100, 50 ns | ss_cold | 1,933 | 267 | 2 | 0.2500 | 0.250642 | 1 (cycle 49: x1's step 18 mV off) |
| 1e-4, 100, 50 ns | ff_hot | 1,392 | 189 | 0 | 0.2578 | 0.250072 | 0 |

A segment that runs through at trtol 100 costs 1,390-1,550 iterations a cycle (22,000-25,000 in
16 cycles, against about 34,000 at trtol 40), but each stop costs the stopped stretch (up to 50,000
iterations) and its rerun at trtol 7 (about 53,000), so the runs that stopped cost more than
trtol 40's 2,000-2,200; and ss_cold took a wrong cycle in a segment with no pause and no stop: at
trtol 100 the truncation-error check accepts steps that corrupt a cycle. Not kept: the decks stay
at trtol 40 with 50 ns.

At trtol 40 the no-pause runner was checked in a 54-cycle run at tt (four segments; A's 30 bits
reproduced, no wrong cycle, 2,126 iterations a cycle) and in the model bench's transistor run at
tt (21 segments, one stop, 2,544 iterations a cycle, corrected mean 0.250085 against the
reference's 0.250079, no wrong cycle). `make modulator CORNER=sf VDD=1.08 TEMP=0` at trtol 40
took one wrong cycle (270; x1 39 mV off) in a segment with no pause and no stop: at CLK's rise one
step of 1 ns crossed the bench clock's whole edge and the SR latch took its next state before
P2D fell (docs/notes/checkpoint-pause.md). So each segment's cycles are now checked as it ends,
and a segment with a wrong cycle is run again a level up, like a stop.

Attempt 6 on the cost rows: not met. The reference settings cost 3,300-3,400 iterations a cycle;
trtol 40 about 2,000-2,200 where nothing stops; trtol 100 about 1,400-1,550 in the segments that
run through, but it corrupts cycles and stops more. The device evaluation is the time: a perf
profile of one cycle of the whole modulator (perf, scratch) puts 55 % in the PSP model's eval, 17 % in the maths library's pow, log and
exp, and 5 % in the model's Jacobian load; the netlist holds 343 PSP devices, 129 of them in clkgen and
ctrl. mod_dc_iter, testmode_iter and ci-cost stay on signoff/pending.

The sign-off run of 856480b (README's cost table) on the no-pause runner at trtol 40: 1,935-2,735
iterations a cycle over the thirteen long runs, six of them with no stop; 1 or 2 stops in the
other seven (each stop's 16-cycle segment run again at trtol 7, the tt runs' 2,544 and 2,735); no
wrong cycle and no segment run again for one; 350 CPU-minutes for the thirteen, the whole CI 417
(with scratch runs beside it for its first 40 minutes).
