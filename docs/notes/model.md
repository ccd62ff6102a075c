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
- OTA1's and the comparator's offsets are zero: the block simulations run nominal devices (no
  mismatch), where both are zero; the parameters exist in the model for a mismatch sample.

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
