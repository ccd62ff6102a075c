# The noise stretch row (8 uV) against OTA1's budget and settling: three attempts, not met (issue 13)

**Seen.** With the noise bench's fold taken from the output noise (docs/notes/ota1-settling-slew.md)
the extracted cells read vn 8.46 / 8.69 / 8.99 uV at ss_cold / tt / ff_hot, 125 C (kT/C 4.41 /
4.62 / 4.87, OTA in band 4.57 / 4.51 / 4.61, fold 5.58 / 5.81 / 5.99). The stretch row asks 8 uV
at every corner: with kT/C fixed by the specification's 2 pF and the OTA's in-band part as it is,
the fold must fall to 4.9 / 4.7 / 4.4 uV, about 0.76 / 0.66 / 0.53 of its power.

**Constraints.** `ota1_settle_err` (locked): 1e-4 at 400 ns at ss_cold, today 9.2e-5 extracted,
4.6e-5 on the schematic; the settling is a 150 ns slew on half the tail, then a 30 ns pole
(ota1-settling-slew.md). OTA1's current: at most 150 uA at tt (architecture; row `ota1_iq`), 136
now. The fold goes as kT over the output's effective load times the noise factor, whatever the
current; the slew and the pole follow the current.

**Attempts** (scratch copies, `signoff sim ... --schematic`, ota1_settle at the three corners and
the noise bench at 125 C, this session; schematic baseline: settle 4.56e-5 / 8.0e-7 / 5.6e-6 at
ss_cold / tt / ff_hot, vn 8.60 / 8.86 / 9.20 uV). Load capacitance as cap_cmim between OTA1's
outputs inside caps1 (between the Ci bottom plates CIPB and CINB, two units anti-parallel so that
each output has one bottom plate), a differential load: C between the outputs weighs 2C on each
side for the differential step and the differential noise, and nothing in the common-mode loop.

1. **Load alone.** 2 pF between the outputs (two 1 pF units): vn 7.68 / 7.85 / 8.13 uV, fn 8.9-11.5
   MHz, but settle 2.5e-3 at ss_cold (1.2e-4 at tt). 4 pF: vn 7.38 / 7.52 / 7.76 (met at every
   corner), settle 1.6e-2 at ss_cold.
2. **Load with current.** All of OTA1's currents scaled through its IB diode (XMB 64.3u: 1.4
   times, about 190 uA at tt; 56.25u: 1.6 times, about 218 uA). Without load: settle 3.2e-6 at
   ss_cold, vn unchanged (8.48 / 8.75 / 9.05 at 1.4 times: the fold does not follow the current).
   With 2 pF: 1.4 times, settle 2.0e-4, vn ff_hot 8.06; 1.6 times, settle 7.2e-5, vn 7.56 / 7.76 /
   8.04. With 1 pF (0.5 pF units) and 1.4 times: settle 2.7e-5, vn 7.89 / 8.11 / 8.41. Every one
   over the 150 uA budget; at today's current 1 pF gives settle 5.3e-4.
3. **Pair area** (the OTA's in-band 1/f, and a smaller kick on the summing node from more gate
   capacitance). Pair 940.8u/2.35u (twice the area): at 1.4 times current, vn 8.02 / 8.35 / 8.78
   without load (settle 5.2e-6), 7.45 / 7.75 / 8.15 with 1 pF (settle 5.0e-5), 7.14 / 7.40 / 7.79
   with 2 pF (settle 3.0e-4); three times the area with 1 pF, 7.41 / 7.76 / 8.24 (settle 1.1e-4).
   Within the budget (1.1 times, XMB 81.8u, about 150 uA): without load vn 8.13 / 8.44 / 8.88,
   settle 4.2e-5; with 0.5 pF (0.25 pF units) vn 7.78 / 8.08 / 8.50, settle 1.5e-4.

**Best within the budget and the locked settling row:** the pair at twice the area and 1.1 times
the current, vn 8.13 / 8.44 / 8.88 uV on the schematic (about 0.45 uV under today's), settle
4.2e-5: the stretch row is still missed at every corner, so the cell is not changed (a redrawn
pair for 0.45 uV that meets nothing). The fold at ff_hot needs about 2 pF between the outputs, and
ss_cold's settling then needs about 1.6 times the current (218 uA against 150).

**Adopted instead:** the IB diode at 84.87u (every current 1.06 times, 143 uA at tt), for the
settling margin of review D8 (ota1-settling-slew.md): extracted, settle 5.1e-5 at ss_cold, vn
8.44 / 8.67 / 8.97 uV (scratch signoff sim; the sign-off run's figures are in the README).

**Left open.** The noise stretch row stays missed (8.46 / 8.69 / 8.99 uV extracted), no load
capacitor is added, and SNDR's stretch row follows the model's noise. What could move it: a
slew-boosting (class-AB) input stage, so the slew no longer needs the quiescent tail; a bias whose
current does not fall to 0.66 times at ss_cold.
