# Review table

Each finding of the plan's design review (`design-review.md` of the specification's shared
folder, R1-R13) and each case of the second review (issue 4), with the test, run or row that
shows it and the issue that builds it. "Row" names a row of `signoff/tetdrift.toml` or of the
locked `signoff/tetdrift.limits.toml`; its figure comes from the bench of the same name in
`benches/`. Where a part is not built yet the row says so, and `signoff/pending` lists it.

## Design review of the plan (R1-R13)

| ID | Finding (short) | Shown by | Built in |
|---|---|---|---|
| R1 | Noise bench referral and DC path | `benches/noise.sp`, rows `noise` and `noise_selfcheck`: .noise source in series with OTA1's input, referral (Cs+Cr+Cp_S)/(2 Cs) from the netlist, noiseless DC path to VCMI, folded white term from the output noise of what Ci holds (issue 13: a .ac bandwidth of the gate-side source, the first way, counted the pair's gate capacitance; docs/notes/ota1-settling-slew.md), kT/C from the netlist; prints its parts and `selfcheck_ratio`; locked row `noise` | issue 2 (fold: issue 13) |
| R2 | OTA benches put the pMOS gates at VOCM | `benches/ota1_dc.sp`, `benches/ota1_offset.sp`: bench-side servo around VCMI; print `vicm_v` and `vsd_tail_v`; rows `ota1_gain`, `ota1_offset` | issue 2 |
| R3 | Beta multiplier current spread | rows `bias_ib1_range` (IB1 at every corner, 0/27/125 C), `bias_itot`, `bias_start_1us`, `bias_start_10ms`, `bias_start_hold` (bias cell alone); planted fault `bias_startup_removed`; every OTA bench instantiates `bias` | issue 2 |
| R4 | Reset left capacitor-only nodes undefined | reset switches in `ip/integ1.spice`, `ip/integ2.spice` (inputs to VCMI, outputs to VOCM, CMC to VBCM), comparator reset by RSTN; `.ic` and 8 reset cycles in `benches/tetdrift_tb.inc`; rows `cm_release_ota1`, `cm_release_ota2` (`benches/cm_release.sp`); planted fault `cmfb_reference_reversed` | issue 2 |
| R5 | sinc3 mixes states across reset and mode changes | `rtl/sinc3.sv` flushes on RSTN (at once, and through the two edges of its synchronised release) or a TM change (two-stage synchroniser) and raises `valid` from the third word; `rtl/tb_sinc3.sv` (`benches/decimator.py`) cases tm_change and reset_mid_word against a convolution reference started at the flush; rows `decimator_failures`, `decimator_cases`; planted fault `sinc3_tm_flush_removed` | issue 7 |
| R6 | 256-bit window makes the model match flaky | `benches/model.py`: the transistor run of the mod_dc deck inside the model bench, the model (`model/tetdrift_model.sv`) started from that run's x1 and x2 at release with D = 0 held until the first strobe; prints `match_fs`, x1 at cycles 32 and 288 from both, `first_diff_bit`; the model runs without its noise in the match, as the transistor transient has none (issue 14: with every analog cell drawn, the seeded noise put 0.0156 FS between the window means at ff_hot; docs/notes/model-match-noise.md); locked row `model_match` | issue 7, issue 14 |
| R7 | DAC selects could change while phase 2 closed | comparator strobed by P1 in `ip/tetdrift.spice`; selects gated by P2D in `ip/ctrl.spice`; rows `clk_gap_min`, `clk_gap_max`, `clk_adv`, `clk_edge` (`benches/clk.sp`), `ctrl_gating` (`benches/cmp.sp`), `dac_order_lag`, `dac_sel_idle`, `dac_top_min`, `dac_top_max`, `bs_delay` (`benches/dac_order.sp`, whole modulator, 25 cycles at 0.8 FS); planted faults `clock_gap_removed` and `dac_select_ungated` | issue 2 |
| R8 | Drift tool signed a drift one reading cannot reveal | `tetdrift/drift.py` prints the signed estimate under the table's convention and the bound abs(Vos0) + abs(dVos), and fits the drift's sign and scale to later readings; fills take the grid point of the largest rate difference; `tests/test_drift.py` (both signs of Vos0 against both signs of drift, the bound, the fit, the fills) | issue 7 |
| R9 | Rate table undefined outside its grid | element zero at zero stress (`aging/bti.va`; rows `aging_zero_time`, `aging_zero_vsg`); the table stores K per device with exponent, unit, corner and generator (`aging/stress_table.csv`, `tests/test_agedeck.py`); the drift tool interpolates ln K in V and 1/T, counts VDD below 0.5 V as no stress and no recovery, takes T below 0 C as 0 C, extrapolates above the grid with the element's law and flags it (`tetdrift/table.py`; one pytest a rule in `tests/test_drift.py`) | issue 7 |
| R10 | 50 mV anchor named no corner | element normalised, Vsg sensed on the device side, Vsg_ref at tt, 1.32 V, 125 C with the elements in place (docs/notes/aging-element.md); rows `aging_anchor_inn`, `aging_anchor_inp` (50.0 and 55.0 mV within 0.5 %), `stress_table_check` (the table's worst point against a transistor run, within 20 %) | issue 7 |
| R11 | OTA1 1/f budget needs ~1,000 um2 per device | areas and split in `ip/ota1.spice`; `benches/flicker.sp` (single-device .noise check of the kit's flicker constant), rows `flicker_pair`, `flicker_sink`, `flicker_load`; noise bench's `vn_ota_uv`; the pair, sinks and loads drawn as matched arrays (`layout/integ1.py`: pair cross-coupled with dummies, sinks and loads interdigitated), `signoff/ota1.toml` (drc, lvs, pex), every row on the extracted ota1 | issue 2; drawn in issue 6 |
| R12 | OTA1 swing margin at 1.08 V | Ci1 = 16 pF in `ip/caps1.spice`; `ota1_dc.gain_swing_db` (gain at +-0.2 V per side), row `ota1_gain_swing`; the model takes OTA1's gain against its output from `benches/model_gain.sp` at each corner (`benches/model.py`); not met: six recorded attempts (docs/notes/ota1-c4-r12-swing.md), on `signoff/pending` | issue 2 (model part: issue 7; attempts 4-6: issue 13) |
| R13 | No simulation-time budget | cost table in README.md (measured runs); the four planted faults sit on short benches (`bias_start`, `clk`, `cm_release`, `cmp`); whole-modulator decks save only the nodes they read | issue 2 |

## Second review of the plan (issue 4)

| Case | Finding (short) | What was done | Shown by |
|---|---|---|---|
| 1 | Nothing holds OTA2's input common mode | held for the plan: with Cs2 bottoms only shorted in phase 2 and Cr2 bottoms shorted in phase 1, neither pair moves common-mode charge. Fixed: `ip/integ2.spice` puts both Cs2 bottoms on VOCM in phase 2 | row `ota2_icm` (`mod_dc.ota2_icm_err_mv`, OTA2's input CM against VCMI at the end of the 297-cycle run): -0.61 / +0.73 / -0.29 mV at tt / ss_cold / ff_hot in the sign-off run of commit 439b6c3 (limit +-30 mV) |
| 2 | Highest bias current never checked at the lowest supply | held for the plan: every row took ff at 1.32 V | rows `ota1_gain_ff_lowv` (75.1 dB, met), `ota1_swing_ff_lowv` (47.8 dB against 55: the case holds for this design, still open and on `signoff/pending`), `dc_mean_ff_lowv` (0.25, met) at ff, 1.08 V, 125 C, bcs passives, in the sign-off run of commit 439b6c3 |
| 3 | 25-bit sinc3 wraps at positive full scale | held for the plan: 256^3 = 2^24 needs 26 signed bits with +1/-1 coding; `rtl/sinc3.sv` words are 26 bits | `rtl/tb_sinc3.sv` cases all_ones and all_zeros expecting 16777216 and -16777216 written as numbers; rows `decimator_full_scale`, `decimator_neg_full_scale`; planted fault `sinc3_word_25bit` |

## Review of the first circuit (C1-C7, issue 6)

Figures that name no run are not given here; the sign-off run that the README names holds them.

| ID | Finding (short) | What was done | Shown by |
|---|---|---|---|
| C1 | Whole-modulator transient slow and stopping | bisected and mended where a circuit feature was found: reset latch and strobe gate (C2), clock and control drivers for their real loads (C7), load capacitors on the comparator's latch and strobe. Settings in one place (`benches/tetdrift_tb.inc`). The long decks (mod_dc, testmode) run in segments (`benches/modseg.py`, `benches/runseg.inc`): since issue 12 (review D9) each 16-cycle segment is an ngspice run of its own from the one before's end (every node voltage written there), with no pause inside, and a segment that stops or takes a wrong cycle is run again at trtol 7; clkgen rebuilt with one slow inverter a delay (docs/notes/clkgen-stages.md: its sixteen stages a phase had cost about half of a cycle's iterations); mod_dc, testmode and cm_release at reltol 1e-4 with trtol 40 and a 50 ns limit, checked against trtol 7 with 20 ns in 297-cycle runs at tt, ss_cold and ff_hot (means, bits, and cycles whose x1 step disagrees with their bit), dac_order at trtol 7 (docs/notes/transient-cost.md, attempts 5 and 6; the wrong latch states seen in restarted segments came at pauses: docs/notes/checkpoint-pause.md). The short decks (cm_release, dac_order) keep a retry from the start (`benches/runmod.inc`), all through `benches/modrun.py` | each whole-modulator deck prints `iter_per_cycle`, `points_per_cycle`, `rejected_per_cycle` (ngspice's rusage), the long ones `segments`, `restarts` and `redone_segments`; rows `mod_dc_iter`, `testmode_iter` (1,500 a cycle); `tests/test_modseg.py` (joining and measuring on vectors with known answers); README's cost table; pending `ci-cost` while CI is over 200 CPU-minutes |
| C2 | Comparator strobed in reset, released mid-strobe; exact balance at a strobe | `ctrl` latches RSTN while P2 is high and gates P1 into STB; `cmp` is strobed by STB and reset by the latched RSTB, so Q = 0 until the first strobe after release. A tie-break hysteresis in `cmp` was tried and taken out (docs/notes/comparator-tie-break.md): the test-mode run at ss_cold, 0.6 V ran past the old stop with and without it | `benches/cmp.sp` (releases on CLK's fall; rows `cmp_decide` counting a strobe in reset and Q moving before the first strobe, `ctrl_gating`); `dac_order.release_errors`, row `release_order`; locked `testmode_mean` at ss_cold, 0.6 V |
| C3 | Reset ties fight the OTA's own CM drive | output ties to VOCM sized for gm_sink Ron <= 0.2 at ss_cold (`ip/integ1.spice` 96 um, `ip/integ2.spice` 24 um) | rows `cm_release_ota1`, `cm_release_ota2` at every corner; `cm_release_ota1_mm`, `cm_release_ota2_mm` over 10 mismatch samples at tt |
| C4 | OTA1's sinks carry less than its tail | `ip/ota1.spice` resized: loads at 0.76 of the tail, so each sink carries about 1.26 tail at every corner, with R11's 1/f split kept | `benches/ota1_settle.sp` (error at 400 ns, slew rate, sink/tail ratio); `benches/ota1_dc.sp`; rows listed in `signoff/tetdrift.toml` under OTA1 |
| C5 | The noise self-check cannot fail | a transient check of the referral: `integ1` (a run-time copy with a known +-1 mV source at OTA1's INN gate) with ideal phases and the DAC held, against the referral computed as the noise bench does (`benches/referral.py`) | row `noise_referral` (ratio within 2 %) at every corner, 125 C, on the extracted caps1, cmfb1 and ota1; docs/notes/noise-referral-leakage.md |
| C6 | Test-mode row cannot show VTST reaches Cs | the testmode deck prints AP - VTST and AN - VTST at a phase-1 end | row `testmode_vtst` (1 mV) at every corner and both levels |
| C7 | Benches on ideal currents; gain from .op pairs; DAC top plate below VSS; clock drivers oversized | `benches/bias_ib.sp` loads the bias cell with the OTAs' own diodes; `benches/flicker.sp` takes its currents from the bias cell and follows `ip/ota1.spice`; `benches/ota1_dc.sp` reads gain small-signal and prints the .op pair beside it; clkgen and ctrl drivers sized for their real loads, `benches/clk.sp` loads each output with its real gate load; the DAC top-plate kick traced to the Cr short's 0.08 ns closing edge (SH), which `ip/ctrl.spice` now slows to about 1 ns (a wider XT1 was tried and not kept; docs/notes/dac-top-min.md) | rows `bias_ib1_range`, `flicker_*`, `ota1_gain`, `clk_edge`, `clk_adv`, `dac_top_min` |

## Review of the corners, model and aging landing (D1-D9, issue 12)

Figures that name no run come from the sign-off run that the README names.

| ID | Finding (short) | What was done | Shown by |
|---|---|---|---|
| D1 | The offset reading cannot resolve the offset it exists to read | the state-corrected mean (`benches/modseg.py`, `corrected_mean`: the bits of cycles 32-287, which drive x1's updates over cycles 33-288 by ctrl's timing, plus x1's change over the window / (a1 x 256), a1 = 0.125 V per FS); testmode prints `vos_uv` from it; the tester's flow simulated on the model through `rtl/sinc3.sv` (`model/tb_tester.sv`: TM asserted, the flush, the mean of 16 valid words, a 4,611-cycle record, 9.0 ms) at each corner, the corner's own VOS1 plus 0, +-200 uV, +-2 mV, seeds 1-10; `rtl/tester_read.py` and `tester_offset_uv` removed | rows `tester_err` (at most 20 uV) and `exact_check` (the alignment on the ideal model with a known input and offset, at most 1e-5 FS); `tests/test_modseg.py` (`CorrectedMean`: an ideal loop returns its input; the window of cycles 33-288 with the same x1 ends is off by a bit) |
| D2 | model_match passes by one bit, and nothing shows why | mod_dc prints `mean_exact` and `gain_err_pct`; the model bench prints both corrected means and `match_exact`; the transistors' DC gain error, +0.03 %, traced to caps1's wiring (Cs 0.7 fF larger than Cr into the joined top plates) and put into the model, which takes caps1's drawn Cs, Cr and Ci at the corner (`benches/model_caps.sp`; docs/notes/dc-gain-error.md) | row `match_exact` (at most 1e-3 FS) at every corner |
| D3 | The model takes no offsets | the model bench runs `benches/integ1_offset.sp` (VOS1) and `benches/cmp_offset.sp` (VOS_CMP) at the corner with nominal devices and passes them to the model; the comparator's sign made the bench's (decides +1 for x2 > VOS_CMP) | the model bench's printed `model_vos1_uv`, `model_vos_cmp_mv` |
| D4 | The SNDR leaves out the noise of the bins it skips | the noise of the skipped bins (0-4, the signal's nine) counted at the band's mean density (`benches/model.py`, `sndr`); the ideal model's SQNR printed | row `sqnr_ideal` (at least 95 dB); `sndr`, `sndr_stretch` on the new rule |
| D5 | The pair's n-well sits on VDD | dVos/dVDD of the first integrator in test mode measured at tt, 1.08 and 1.32 V, nominal and 10 mismatch samples (+0.14 uV/V nominal; samples: mean -8.5, sigma 24.7 uV/V, at most 12.1 uV over the supply range); a scratch copy with the well on TAIL reads the same, so the well stays on VDD (docs/notes/pair-well-supply.md) | the figure in the datasheet; the note names the runs |
| D6 | Drift tool edge cases | a missing temperature filled with the highest of 125 C and the nearest logged temperatures before and after; the last entry's rule in `python3 -m tetdrift --help`, the tool's docstrings and the README | `tests/test_drift.py` (missing temperature between hotter and cooler entries, at the first and last entry, several in a row; the last entry's conditions not counting; a one-entry log) |
| D7 | Two offset and settling benches start from a failed operating point | .ic on every capacitor-only node that the phases leave floating at t = 0 (Cs bottoms, cmfb1's refresh caps) in `benches/integ1_tb.inc` and `benches/ota1_settle.sp`; ota1_settle's separate `op` removed (it ignores .ic) | `integ1_offset` and `ota1_settle` run without the transient fallback at tt, ss_cold and ff_hot (docs/notes/op-fallback.md: gmin stepping still serves at tt and ss_cold) |
| D8 | OTA1's settling residual comes from something slower than its main pole | found from the step's waveform: no slower component; the step slews for about 150 ns on half the tail (the input's and the DAC's 2.2 pC a side steer the pair fully), then settles with one pole of about 30 ns at ss_cold; the 22.7 MHz was the noise bench's bandwidth of a gate-side source that also drives the pair's gate capacitance, now taken from the output noise (14.2 MHz; docs/notes/ota1-settling-slew.md). Mended within OTA1's 150 uA: the IB diode 84.87u/10u, every current 1.06 times (143 uA at tt) | row `ota1_settle_err` (6.2e-5 at ss_cold in the sign-off run of e05aab6, every analog cell drawn and extracted); the noise bench's `fn_mhz` beside `fn_gate_mhz` |
| D9 | A checkpoint pause can flip the DAC of its cycle | cause found: in a segment started from a checkpoint, the first step after a `stop when` pause and `resume` flipped the comparator's SR latch (docs/notes/checkpoint-pause.md); the long runs now never pause (16-cycle segments, each an ngspice run of its own); every long run checks each cycle's x1 step against the bit that drives it, and a segment with a wrong cycle is run again a level up (`make modulator CORNER=sf VDD=1.08 TEMP=0` showed one more cause, a 1 ns step over CLK's whole rising edge at trtol 40) | rows `mod_dc_wrong_cycles`, `testmode_wrong_cycles`, `model_wrong_cycles` (at most 0); `tests/test_modseg.py` (`WrongCycles`: a DAC that took the other reference and a half step, planted on an ideal loop); `make modulator` and `make testmode` print the count |

## Findings filed as issues

| Issue | Finding (short) | What was done | Shown by |
|---|---|---|---|
| 20 | OTA1's offset sigma quoted from one low set of 50 draws, as the schematic's | datasheet and README name the extracted cell, with 0.237 mV (run of 6d80a27) beside 0.170 | the datasheet's offset paragraph; the line under each results table |
