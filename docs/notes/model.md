# The real-number model and its bench

Issue 7, part 1: `model/tetdrift_model.sv` (the modulator's difference equations with OTA1's gain
against its output, settling and slew, output limits, input-referred noise and offsets),
`model/tb_model.sv`, and the command bench `benches/model.py` (block simulations, SNDR, the match
with a transistor run, review R6).

## What the model leaves out, and why

- OTA2 and the second integrator are ideal: their errors reach the output through the first
  integrator's gain, shaped to first order in band.
- The noise is one white input source whose in-band rms is the noise bench's `vn_uv` at 125 C
  (kT/C, OTA 1/f and white, folded white). The 1/f part is spread flat over the band, so the
  spectrum's shape below about 100 Hz is not the circuit's; its in-band total is.
- OTA1's and the comparator's offsets are the nominal devices' (systematic) ones from
  `benches/integ1_offset.sp` and `benches/cmp_offset.sp` at the corner (issue 12, review D3): no
  mismatch sample, so small: VOS1 -0.93 to -0.17 uV, VOS_CMP -2.2 to +0.4 uV at tt, ss_cold and
  ff_hot (scratch runs, below). Offsets of a mismatch sample's size are the tester's added ones
  (+-200 uV, +-2 mV). (Before issue 12 both were zero.)

## First cut's failures

- `benches/model_gain.sp` first read `let aod = transfer_function` after one `tf` and used it
  after the next: ngspice makes a new plot at each analysis, so the vector was gone ('RHS
  invalid'). Fix: vectors made before the loop and written by index, as `benches/ota1_meas.inc`
  does.
- Icarus 13 refuses unpacked array parameters ('sorry: unpacked array parameters are not
  supported yet'), which the gain table is; the bench builds the model with Verilator
  (`verilator --binary`, 8 s a build, 0.03 s for 2^16 cycles).
- `signal_dbfs` first compared the signal's energy over its nine bins with a full-scale sine's
  peak bin and read -3.0 dBFS for the -6 dBFS input; it now compares with a full-scale sine's whole
  energy (N sum(w^2)/4) and reads -6.02.

## First figures (`signoff sim signoff/tetdrift.toml model --corner tt`, this session)

SNDR 85.48 dB (the locked 82 met, the stretch 86 not), noise-limited: vn 9.89 uV against a
-6 dBFS signal of 0.177 V rms gives 85.1 dB alone. Match: the model 0.25, the transistor run
0.24219, match_fs 0.0078 (one step of 2/256, against 0.01), first differing bit 125; x1 at
cycle 32 0.17 mV (model) and 0.30 mV (transistors). Block parameters: Cp_S 87.3 fF, SR 344 V/us,
TAU 29.3 ns, gain 84.0 dB at zero output and 39.9 dB at 0.3 V per side. The transistor run inside
the bench cost 3,901 iterations a cycle, one segment; the bench took 33.5 minutes.

## Issue 12: the model's offsets, the corrected mean, the SNDR bins, the tester's reading

Reviews D1-D4. What the bench now runs and prints is in `benches/model.py`'s docstring.

- Offsets (D3). `benches/integ1_offset.sp` and `benches/cmp_offset.sp` run inside the bench at the
  corner (nominal devices). Signs: integ1_offset's vos_uv is the input of the sign of INP - INN
  that the integrator integrates at zero input, which is the model's vos1 (it enters as u + vos1);
  cmp_offset's vos_mv is the INP - INN (X2P - X2N in the modulator) above which Q = 1, so the
  model's comparator now decides +1 for x2 > VOS_CMP (it was sign(x2 + VOS_CMP), which would have
  wanted the opposite sign) and takes vos_mv as it is.
- The model's state and seed now start in their declarations. Before, tb_model's call of start()
  at time 0 and the model's own initial block both ran at time 0 in an order the language leaves
  open (Verilator 5.046 ran the model's first: a scratch run from x1 = 1 V read x1_32 = 0.75 V, so
  start() held); declaration initialisers take effect before any initial block.
- The alignment (item 3 of the bench): the ideal model with 61.7 mV and VOS1 = 0.37 mV, 288
  cycles from zero, gives a corrected mean of 0.12414 FS, 6.2e-12 from (61.7 + 0.37) / 500
  (scratch runs at tt, ss_cold and ff_hot alike; the ideal model has no corner parameter). The
  window, the bits.txt lines of cycles 32-287 (bits[31:287]) with x1 after cycles 32 and 288, is
  the one of the transistor run's mean_exact.
- D2: in the bench's run at tt below, mean_exact 0.250085 (transistors, wrong_cycles 0) against
  the model's corrected mean 0.249995 from that run's state: match_exact 9.0e-5 FS, where match_fs
  reads 0.0078 (one bit of the window's edge). The transistor run of the bench's run before this
  issue, measured again with benches/modseg.py's measure_mod_dc (scratch), gave the same to 2e-6
  (0.250086, model 0.249995 with the corner's offsets and 0.249996 with none).
- SNDR bins (D4). The noise over the 115 counted bins is taken at their mean density over the
  127.87 bins of 1 Hz-1 kHz. On the same bits this reads 0.46 dB below the old sum (85.48 ->
  85.02 dB on the tt bits of the run before this issue). For the ideal modulator's shaped noise
  the rule is pessimistic by the same 0.46 dB, since the skipped bins hold far less than the
  band's mean there (bins 0-4 51-91 dB under the mean bin, the bins beside the signal 12-33 dB).
  sqnr_ideal_db reads 100.12 dB (100.58 by the old sum); an independent textbook loop in Python
  (x1 += u - y, x2 += x1_held - 2 y, y = sign x2) gives the same figures, 100.12 and 100.58.
  The review's 97.4 dB (and 98.9 for its textbook) was not reproduced: its settings are not
  recorded.
- The SNDR of one 2^16-bit run moves by about +-0.4 dB with the noise realisation: the corner's
  tiny offsets changed the tt bit path and moved sndr_db from 85.02 to 84.63 dB (same seed, new
  rule); the 115 counted bins give the noise to about 13 % (0.5 dB) at one sigma.
- The tester's reading (D1): `model/tb_tester.sv`. N = 16 valid words, a record of 4,611 cycles
  (3 + 256 x 18) from TM's assertion, 9.0 ms. Scratch runs with each corner's block parameters
  (200 seeds, each seed's noise under the five offsets, 1,000 readings a corner and N):

  | N | tt sigma / worst (uV) | ss_cold | ff_hot | record (cycles) |
  |---|---|---|---|---|
  | 4 | 4.16 / 11.7 | 4.00 / 11.2 | 4.48 / 13.6 | 1,539 |
  | 8 | 3.20 / 10.0 | 3.08 / 9.6 | 3.46 / 11.7 | 2,563 |
  | 16 | 2.26 / 6.5 | 2.18 / 6.4 | 2.48 / 8.3 | 4,611 |

  The white-noise estimate VN_RMS sqrt(OSR) sqrt(sum h^2) / sum h (h the joint kernel of N sinc3
  words) gives 4.65, 3.39 and 2.44 uV at tt for N = 4, 8, 16. Without noise the worst error at
  N = 16 was 0.11 (tt), 0.10 (ss_cold) and 1.26 uV (ff_hot); at ff_hot (gain 78.8 dB) the reading
  with no added offset stays about 1 uV from VOS1 (-0.93 uV) with noise too (mean of 200 seeds
  -0.97 uV, 4 of its sigmas): the loop's small dead zone around zero input, left at that.
  The bench's own 50 readings (seeds 1-10) at N = 16, scratch runs: worst 3.04 / 2.94 / 3.40 uV,
  sigma 1.51 / 1.45 / 1.71 uV (tt / ss_cold / ff_hot).
- Not in the model, and so not in the tester's figure: OTA1's 1/f noise does not average down
  over a record. The model spreads the noise bench's in-band total as white noise; vn_ota is
  4.5 uV at tt (1 Hz-1 kHz, almost all 1/f: the white part at 22 nV/rtHz is 0.7 uV). As 1/f noise
  (K ln 1000 = 4.45^2 uV^2), a 9 ms record's average keeps about sqrt(K ln(55 Hz / 1 Hz)) =
  3.4 uV rms of it, whatever N, against the model's 2.3 uV from all of its noise: a reading on
  silicon would have about 4.2 uV rms, and 20 uV is then under 5 sigma. An estimate from the
  noise bench's figures, not a run; a 1/f source in the model would settle it.

Figures of `signoff sim signoff/tetdrift.toml model --corner tt` with these changes (this
session; 29 minutes, the transistor run in 21 segments at 2,544 iterations a cycle): model_vos1_uv
-0.277, model_vos_cmp_mv 0.00036, sndr_db 84.63, signal_dbfs -6.02, sqnr_ideal_db 100.12,
exact_check_fs 6.2e-12 (exact_check_mean 0.12414), tester_err_uv 3.03, tester_sigma_uv 1.51,
tester_words 16, tester_cycles 4,611, tester_ms 9.006, match_fs 0.0078 (mean_model 0.25,
mean_transistor 0.2422, first_diff_bit 109), match_exact 9.0e-5 (mean_exact_model 0.249995,
mean_exact_transistor 0.250085), match_wrong_cycles 0; x1 after cycle 32 0.16 mV (model) and
0.34 mV (transistors), after cycle 288 0.01 mV and 3.06 mV. ss_cold and ff_hot were not run through
the bench; their figures above come from scratch runs of its functions with the block parameters
simulated at those corners (headers written by hand after signoff's tt header, with the corner
list's libraries, supply and temperature) and stop before the transistor run.
