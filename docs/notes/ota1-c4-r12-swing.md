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
