# tetdrift datasheet

tetdrift is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator for IHP SG13G2 (sg13_lv devices, cap_cmim), the front end of a bridge-sensor chip, with
its sinc3 decimator (SystemVerilog), a real-number model of the modulator (SystemVerilog) and an
aging tool that turns a production test's offset reading plus a field log of supply and
temperature into offset drift over life.

| | |
|---|---|
| Architecture | Boser-Wooley, delaying integrators, NTF = (1 - z^-1)^2; input swap (purely differential charge), bottom-plate sampling |
| Clock, oversampling, band | 512 kHz, OSR 256, 1 kHz |
| Full scale | +-0.5 V differential (Cs = Cr = 2 pF per side, VREFP - VREFN = 1.0 V) |
| Supply, temperature | 1.08-1.32 V, 0-125 C |
| Output | BS, one bit a cycle (1 = +FS), changes within 40 ns after CLK rises; sinc3 words of 26 bits every 256 cycles |
| Test mode | TM = 1 feeds VTST to both input paths (INP, INN open): the bitstream reads the modulator's own offset |
| Cells | `ota1`, `cmfb1`, `caps1`, `ota2`, `cmfb2`, `tg`, `cmp`, `clkgen`, `ctrl`, `bias` (`ip/`, hand-written SPICE); top `ip/tetdrift.spice`; drawn: `caps1`, `cmfb1`, `ota1` |

## Pins

| Pin | Level | Function |
|---|---|---|
| VDD, VSS | 1.08-1.32 V, 0 | supply |
| INP, INN | 0..VDD, +-0.5 V differential | input |
| VTST, TM | 0.2-0.6 V; 0/VDD | test mode: TM = 1 samples VTST on both sides |
| VREFP, VREFN | 1.00 V, 0.00 V | DAC references (ideal in every bench: a reference's noise adds to the input's) |
| VCMI | 0.20 V | OTA input common mode |
| VOCM | VDD/2 | integrator output common mode |
| CLK | 512 kHz, 50 % | master clock; phase 1 while high |
| RSTN | 0/VDD | 0 clears the integrators; released on CLK's fall, at least 8 cycles low |
| BS | 0/VDD | bitstream |

RESULTS

## Plots

Each plot names the run that made its data; `docs/plots/plots.py` draws them from
`docs/plots/data/` (copied from that run), `aging/stress_table.csv` and `examples/field.csv`.

- Spectrum of the model at -6 dBFS (2^16 bits, Blackman-Harris), tt block parameters:
  ![spectrum](plot-spectrum.png)
- OTA1's input-referred noise density in its phase-2 network at 125 C, tt (the noise bench's
  .noise inside the model bench's run):
  ![noise density](plot-noise-density.png)
- OTA1's DC gain against its output (extracted, tt, 27 C; the model's gain table). Its phase is
  not plotted: no bench runs OTA1's .ac response yet.
  ![ota1 gain](plot-ota1-gain.png)
- Bitstream mean against a DC input, model with the tt block parameters (mean - input, 256 bits
  after 32 cycles, from a zero state); the transistor points are the sign-off run's mod_dc means
  at 0.25 FS in the table above:
  ![mean vs input](plot-mean-vs-input.png)
- Layout of the first integrator's drawn cells (caps1, cmfb1, ota1; `layout/integ1.py`):
  ![layout](layout-integ1.png)
- Stress table (`make stress-table`, tt): the first integrator's offset drift after ten years of
  constant stress at each grid point:
  ![stress table](plot-stress-table.png)
- Drift over the example field log (`make drift LOG=examples/field.csv`):
  ![drift](plot-drift-example.png)
