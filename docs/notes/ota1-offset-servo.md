# ota1_offset bench: false operating points with a strong servo

Seen: with a servo gain of 100 in `benches/ota1_offset.sp`, 7 of 50 mismatch samples settled with
the inputs at +-15 V.
Cause: the bench-side loop had a second, false solution that the operating-point search found.
Fix: unity servo gain; the error this leaves is 1/A of the offset, below 0.01 %.
