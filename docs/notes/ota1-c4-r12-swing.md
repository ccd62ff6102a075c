# OTA1: sinks at 1.26 tail (C4) met; gain at +-0.2 V per side at 1.08 V, 125 C (R12) not yet

Seen: the first cut's sinks carried 0.79 of the tail (review C4), its sink 1/f read 2.30-2.48 uV
against R11's 2.2, and its gain at +-0.2 V per side read 48.5 dB at ss_cold, 125 C and 47.8 dB at
ff, 1.08 V, 125 C (limit 55).
Cause (C4, R11): loads of 0.29 tail. Raising them to 0.7 tail raises the sinks' and loads'
input-referred 1/f as sqrt(I)/L (strong inversion at L = 10 um, whatever the width) and the
white noise that sampling folds into the band (noise bench, vn_fold, which goes as
1 + (gm_sink + gm_load)/gm_pair whatever the pair's gm).
Fix (C4, R11): loads 0.76 tail (283u/10u), sinks 1.26 tail (150u/10u), both in strong inversion,
and a wide, short pair at the same area (470u/2.35u, gm/Id about 16 at 125 C against 11), which
pays for both. Helper runs (signoff sim, scratch configuration): sink/tail 1.260-1.268 over the
nine corner-temperature points (ota1_dc), 1/f pair 2.12-2.25, sink 1.45-1.63, load 1.05-1.13 uV
(flicker, 125 C), noise row 9.56-10.90 uV (ff_hot worst), settling error 9.2e-5 at 400 ns at
ss_cold (ota1_settle), supply current 136 uA at tt.
Cause (R12, still open): at 1.08 V the output at VOCM +- 0.2 V leaves 0.34 V for each stack
(sink + regulated nMOS cascode; pMOS load + cascode), and at 125 C the kit's Vdsat of each device
there is 0.16-0.25 V, so one device of each stack leaves saturation.
Attempts on R12 (scratch sizes in ota1_dc, ss_cold 125 C / ff 1.08 V 125 C, and the noise row at
ff_hot, 125 C):
1. Boosters 7.5u/2.5u (folding node 0.31 -> 0.2 V), loads 450u/10u, pMOS cascodes 200u/1u:
   56.8 / 50.4 dB, but noise 13.3 uV (folded white noise up: loop bandwidth 28 MHz).
2. As 1 with a cascoded replica and 150u/10u sinks: 56.1 / 49.9 dB, noise 16.0 uV (sinks in
   triode at ff_hot: the booster's own noise reaches the output through the sinks' gds).
3. The adopted cell with boosters 10u/5u, pMOS cascodes 200u/0.5u, VPC diode 14u/10u: 55.1 /
   49.9 dB, noise 12.9 uV (loop bandwidth 41 MHz).
Best that keeps the locked noise row: the adopted cell, 48.6 / 46.8 dB (gain at zero output
72.1-85.9 dB everywhere). Next: a pMOS gain booster (so the loads may enter triode) or a
folding-node level set by a reference rather than a Vgs, each checked against the noise row.

## Issue 13: three more attempts on R12, with the noise bench's corrected fold

The three attempts above were judged against a noise bench whose fold took the gate source's
bandwidth, about 1.6 times the output noise's (docs/notes/ota1-settling-slew.md); the ones below
use the corrected bench. Scratch copies, schematic (`signoff sim ... --schematic`), this session:
ota1_dc at ss_cold, 125 C and at ff, 1.08 V, 125 C; the noise bench at 125 C at the three corners
(locked row 12 uV); ota1_settle. The adopted cell there: 48.7 / 46.6 dB, vn 8.60 / 8.86 / 9.20 uV,
settle 4.6e-5 at ss_cold.

Where it fails, read from the operating points at +-0.2 V per side (ss_cold, 1.08 V, 125 C): at
the low output the nMOS cascode XM6 has Vds 0.028 V against a Vdsat of 0.181 V, with its sink at
0.313 V (Vdsat 0.232); at the high output the pMOS cascode XM7 has 0.062 V (Vdsat 0.190), with its
load at 0.279 V (Vdsat 0.227). Each stack needs about 0.41 V of Vdsat against the 0.34 V that
1.08 V leaves, and the folding node (the booster's Vgs) gives the sink more than it needs.

4. Boosters 7.5u/2.5u (folding node lower): 50.7 / 44.5 dB; vn 9.01 / 11.09 / 14.43 uV (the
   locked 12 uV missed at ff_hot: fn 44 MHz, the sinks near triode let the booster's noise
   through) and settle 3.0e-4 at ff_hot.
5. Sinks 300u/10u (twice the width, Vdsat down; the VBCM replica XMR6 with them, 37.52u): 48.1 /
   46.8 dB (the cascode still leaves saturation first), vn 8.84 / 9.10 / 9.33 uV.
6. As 5 with boosters 10u/5u (and the replica's booster XMR8 with them): 51.5 / 47.2 dB; vn 9.40 /
   10.41 / 13.05 uV (locked row missed at ff_hot, fn 60 MHz).

Best that keeps the locked noise row: the adopted cell, 48.7 / 46.6 dB. The swing needs both
stacks' Vdsat under 0.34 V at 125 C: devices in moderate inversion (several times the width at
L = 10 um, whose 1/f per R11 does not grow with width, but whose white noise and capacitance do),
or a lower output common mode for the nMOS side against a higher one for the pMOS side, neither
of which a sizing pass reaches. Left on signoff/pending.
