# model_match: the model ran with its noise against a noiseless transient

**Seen.** The CI run of commit 816818b (every analog cell of the signal path drawn and simulated
from its extraction, issue 14) failed the locked row `model_match` at ff_hot: the transistor run's
window mean (cycles 33-288) 0.2578 against the model's 0.2422, 0.0156 FS (limit 0.01); tt 0, ss_cold
0.0078. The corrected means agreed to 3e-6 FS (`match_exact`), so the circuits agree in gain and
offset, and the difference is the window's edge bits (review R6, D2). The model's x1 after cycle 32
read 0.43-0.49 mV at the three corners against the transistor runs' 0.28-0.31 mV, and the first
differing bit was cycle 33 at ss_cold and ff_hot.

**Cause.** The bench's match ran the model with the corner's noise (VN_RMS, OTA1's in-band noise
from the noise bench, sampled each cycle with seed 1) while the transistor run is a transient with
no noise source. Each cycle adds about VN_RMS sqrt(OSR) 2 Cs / Ci1 = 36 uV to x1 at ff_hot, and
over 32 cycles that is the 0.15-0.2 mV between the two x1 values: enough to move the period-8
pattern's phase at the window's edges.

**Attempts, on the model alone against the transistor bits and states of that run** (the
transistor runs are deterministic, so a model change can be judged on them; scratch copy, this
session):
1. The second integrator's capacitors as drawn (caps2's extraction: Cs2 0.8064, Cr2 0.2017,
   Ci2 2.0132 pF, noise kept): window means unchanged, 0 / 0.0078 / 0.0156.
2. The model without noise in the match (VN_RMS = 0): x1 after cycle 32 0.310 / 0.271 / 0.242 mV
   against the transistors' 0.307 / 0.284 / 0.279 mV; window means 0.2422 / 0.2422 / 0.2500
   against 0.2422 / 0.2500 / 0.2578, match_fs 0 / 0.0078 / 0.0078; match_exact 4.4e-6 / 4.1e-7 /
   7.6e-6 FS.

**Fix.** Attempt 2 in `benches/model.py`: the match runs the model with VN_RMS = 0, the condition
of the transient it is compared with. The SNDR runs and the tester's readings keep the noise.
The window's edge still differs by one bit pair at ss_cold and ff_hot (x2 crosses the comparator
within a few uV of each other near cycle 33), so the locked row keeps its R6 margin of one step.

**Run.** The sign-off run of e05aab6 (`bash .ci/run` in a fresh clone, 2026-12-25), whose
transistor runs are those of 816818b bit for bit, reads `model_match` 0 / 0.0078 / 0.0078 FS and
`match_exact` 4.4e-6 / 4.1e-7 / 7.6e-6 FS at tt / ss_cold / ff_hot: both met at every corner.
