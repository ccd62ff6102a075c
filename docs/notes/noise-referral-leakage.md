# noise bench: the referral reads leakage as capacitance at 125 C

Seen: the transient referral check (`benches/referral.py`, review C5; helper's `signoff sim` runs
on the schematic, scratch configuration) against `benches/noise.sp`'s way of computing
(Cs + Cr + Cp_S)/(2 Cs):

| condition | referral_tran | referral_ac (noise.sp's way) | ratio | Cp_S read |
|---|---|---|---|---|
| tt, 27 C | 1.0041 | 1.0044 | 0.9996 | 17.8 fF |
| ss_cold, 0 C | 1.0036 | 1.0041 | 0.9995 | 17.8 fF |
| tt, 125 C | 1.0048 | 1.0085 | 0.9964 | 34.1 fF |
| ss_cold, 125 C | 1.0039 | 1.0056 | 0.9983 | 24.7 fF |
| ff_hot, 125 C | 1.0071 | 1.0340 | 0.9740 | 122.4 fF |

`signoff sim signoff/tetdrift.toml noise --corner ff_hot --at temp=125` printed the same
referral, 1.0340, with cps_ff = 122.4.

Cause: noise.sp reads each capacitance as |I| / w of an .ac current at 1 kHz. At 125 C the summing
node SP also leaks, through the off phase-1 top switch to VCMI and the junctions, and
|G + jwC| / w at 1 kHz counts G / w as capacitance: about 0.66 nS at ff_hot reads as 105 fF. The
current's quadrature part gives Cp_S = 17.6 fF there, as does the magnitude at 10 kHz and above.
The noise figure vn_uv was scaled by a referral 2.7 % high at ff_hot, 125 C (the safe side; 0.4 %
at tt, 125 C).

Fix (in `benches/noise.sp`, not made in this change): read Cs, Cr and the total at SP as
|Im I| / w, or at 100 kHz; `benches/referral.py` then reads them the same way. Its figure
ratio_cap, which already uses the quadrature part, reads 1.0004 (tt), 0.9998 (ss_cold) and
1.0022 (ff_hot), all at 125 C.

The check can fail: 100 fF added on SP in the transient copy only (scratch run at tt, 27 C) moved
referral_tran from 1.0041 to 1.0166. That is the expected +0.0125 for a capacitor on one side,
because the OTA splits vk between GN and GP.
