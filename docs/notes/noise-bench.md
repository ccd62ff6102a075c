# noise bench: operating point, DC path and bandwidth

Seen, each in turn, in `benches/noise.sp` (helper runs of the first cut):
1. The bench-side CM loop around CMC was unlimited: the .op settled with CMC at -10 V and the
   outputs at 0.05 V. Fix: CMC limited to VBCM +- 0.3 V (tanh) with a .nodeset.
2. A 1 TOhm noiseless DC path left the inputs at 1.02 V (gate and junction leakage of nA at
   125 C); a 1e12 H inductor fixed the level but referred the nodes' current noise through the
   integrator (vn_ota read 102 uV); 100 MOhm read 36 uV and failed the .op. Fix: a 1 MOhm
   noiseless path; it leaves an estimated 25 nV/rtHz of this artefact in vn_ota (counted, not
   separated out), where the modulator itself moves the input by only i / (2 Cs fs).
3. |OUTP - OUTN| over the source returned to about 1 up to 1 GHz through the gate capacitance,
   giving a noise bandwidth of 60-150 MHz. Fix: H is taken across the two Ci, H(0) at 100 kHz.
4. ngspice's inoise_total read 6 % high in the self-check. Fix: the deck integrates the spectrum
   by trapezoids; ngspice's figure is still printed as vin1_ng_uv.
