# OTA1: a plain folded cascode gave 57-61 dB

Seen: the first OTA1 (plain nMOS cascodes over the folding sinks) read 57-61 dB at tt in
`benches/ota1_dc.sp`, against the 60 dB target and the locked 55 dB over corners.
Cause: the kit's sg13_lv nMOS has an intrinsic gain of only 20-45 at Vds = 0.2-0.3 V, even at
L = 5-10 um, so the nMOS side of the output resistance was low.
Fix: regulated nMOS cascodes (a one-transistor booster, 5u/5u at 2.5 uA, drives each cascode gate
from its folding node). `ota1_dc` then read 84 dB at tt, 27 C (helper run of the first cut).
