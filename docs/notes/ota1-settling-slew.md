# OTA1's settling: slewing, then one pole; the 22.7 MHz was the noise bench's (issue 13 part 1, review D8)

**Seen (review D8).** `ota1_settle` reads 9.2e-5 at 400 ns at ss_cold on the drawn cell (limit
1e-4), and the noise bench gave a closed-loop noise bandwidth of 22.7 MHz there, a single pole of
about 11 ns that would leave far less than 1e-10 after 400 ns. The review asked which slower
component holds the last 1e-4.

**Measured.** The ss_cold step of `signoff sim signoff/tetdrift.toml ota1_settle --corner ss_cold`
(extracted ota1, cmfb1, caps1; 1.08 V, 0 C), its waveforms written out in a scratch copy of the
run's deck. Error = (Vod - Vod(end)) / step, times from P2's rise:

| t (ns) | error | GN - GP (mV) | tail (mV) |
|---|---|---|---|
| 10 | -2.51 | 424 | 506 |
| 50 | -1.97 | 343 | 550 |
| 100 | -1.13 | 194 | 612 |
| 150 | -0.39 | 63 | 661 |
| 200 | -7.8e-2 | 12 | 670 |
| 250 | -1.4e-2 | 2.3 | 670 |
| 300 | -2.7e-3 | 0.4 | 670 |
| 350 | -4.9e-4 | 0.1 | 670 |
| 400 | -9.2e-5 | 0.03 | 670 |
| 500 | -3.4e-6 | 0.02 | 670 |

- 0-150 ns, **slewing from full steering**. At P2D the input's and the DAC's charge (Cs and Cr,
  2.2 pF each at cap_wcs, 0.5 V each: 2.2 pC a side) land on the summing nodes at once; GN jumps
  +193 mV and GP -230 mV, and the outputs first jump the wrong way (error -2.5) through Ci. The
  pair, linear over about +-70 mV, carries the whole tail on one side until GN - GP falls under
  about 100 mV (130-150 ns): each output moves on half the tail (about 27 uA / 2 at ss_cold, 0 C),
  2.2 pC / 13.5 uA = 163 ns, which is what the waveform shows.
- 200-500 ns, **one exponential**: the error falls 5.4 times every 50 ns (200-400 ns) and 27 times
  from 400 to 500 ns, a time constant of 29.7 ns (a closed-loop pole near 5.4 MHz at 0 C), with no
  slower tail: no doublet of the boosters and no common-mode loop shows in the differential error
  down to 1e-8.

So the last 1e-4 is the main pole after a 150 ns slew, not a slower component. Between them the
400 ns hold about 8.6 time constants after the slew (8.6 x 29.7 ns = 255 ns).

**Why the noise bench read 22.7 MHz.** Its folded term took the bandwidth of the transfer from
VNS, a voltage source in series with the pair's INN gate, to what Ci holds. Above the loop's
bandwidth VNS also drives the pair's gate capacitance (about 5.5 pF a side), which the devices'
channel noise, a drain current, does not: |H|^2 stays near 0.9 % of |H(0)|^2 from 200 MHz to
1 GHz, which alone adds about 7 MHz. In a scratch copy of the noise deck at ss_cold, 125 C: the
bandwidth of VNS's transfer 22.7 MHz; of an AC current across the pair's INN device (drain to
tail) 11.2 MHz (falling as f^-4 above 50 MHz, as a loop of two poles does); of the held voltage's
own output noise, every device through its own transfer, 14.1 MHz.

**Mended** in the bench, not the circuit: `benches/noise.sp` now takes the fold from the output
noise of what Ci holds (`.noise` on (OUTP - GN) - (OUTN - GP), 100 kHz-1 GHz), and prints the old
bandwidth as `fn_gate_mhz` beside it. Extracted cells, 125 C (signoff sim, this session): fn
14.2 / 16.8 / 18.6 MHz against 22.7 / 27.9 / 34.4, vn_fold 5.58 / 5.81 / 5.99 uV against
7.07 / 7.49 / 8.14, vn 8.46 / 8.69 / 8.99 uV against 9.50 / 9.89 / 10.55 at ss_cold / tt / ff_hot
(the bench before this change run on the same extracted cells).
(The switches' noise in phase 2 is inside this fold and also inside vn_ktc: counted twice, as the
bench says.)

**Mended in the circuit, within the budget.** The slew is half the tail over 2.2 pC, and the main
pole the pair's gm over the output's effective load; both follow OTA1's current, which the
architecture caps at 150 uA at tt (row `ota1_iq`; 136 uA before). The IB diode XMB went from
90u/10u to 84.87u/10u (nine fingers of 9.43 um, the loads' finger), so every mirrored current is
1.06 times what it was: 143 uA at tt. Extracted cells (signoff sim in a scratch copy with the
redrawn ota1, which passed `signoff run signoff/ota1.toml`): ota1_settle 5.1e-5 at ss_cold
(9.2e-5 before), 4e-7 at tt, 7.6e-6 at ff_hot (5.6e-6 before); noise 8.44 / 8.67 / 8.97 uV. The
cost is R12's swing, already not met: 46.9 dB at ss_cold, 125 C (48.7 before) and 45.5 dB at ff,
1.08 V, 125 C (46.6). 1.1 times (XMB 81u, 149.4 uA on the schematic) read 1.5e-5 on the
schematic, too near the budget to keep. 1.4 times (190 uA, over the budget) gives 3.2e-6 on the
schematic (docs/notes/ota1-noise-stretch.md). Within the budget the settling margin won here is
what the load capacitance of issue 13 could spend, and it is not enough for the noise stretch row
(ota1-noise-stretch.md).
