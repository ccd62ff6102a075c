# Aging element: Vsg_ref's operating point, dvos's sign, and what went wrong first

The element (`aging/bti.va`, reviews R9, R10), in series with each of OTA1's input gates in a
run-time copy of the netlist (`aging/agedeck.py`):

    dVth = 50 mV r (t / 10 y)^0.16 (Vsg / Vsg_ref)^m exp(-(Ea/k)(1/T - 1/398.15 K)),
    zero for Vsg <= 0 or t = 0;  m = 3.5, Ea = 0.12 eV, r = 1.1 (XM1, INP) and 1.0 (XM2, INN).

It is a voltage source from the external gate net (GP or GN) to the device's own gate, set by
the device's own Vsg (TAIL to that gate, R10); the gate moves up, toward the source, so the pMOS
needs dVth more gate drive from outside. t is a parameter (continuous time only).

## Where the form comes from

- Power law in stress time, exponent 0.16: M. Ershov et al., "Degradation dynamics, recovery, and
  characterization of negative bias temperature instability", Microelectronics Reliability 45
  (2005): section 3.1 and Fig. 2 (power-law fits with a = 0.16 at low stress bias, 0.19 at high),
  section 3.2 (the exponent falls from 0.185 to 0.14 over long stress, so 0.16 sits between).
- Voltage acceleration as a power of the stress voltage: the same paper, section 3.3 (lifetime
  against Vg; the Box-Cox family whose lambda = 0 case, ln Vg, is a power law in Vg).
- Power law in time accelerated by the gate field and by temperature through exp(-Ea/kT), and the
  design-stage table of degradation rates per stress voltage and temperature that a field monitor
  of supply and temperature then applies: M. A. Khan and H. G. Kerkhoff, "An Indirect Technique
  for Estimating Reliability of Analog and Mixed-Signal Systems during Operational Life",
  section II (eq. 1 and eqs. 5-8).
- The element's place, a voltage-controlled voltage source between the external and the internal
  gate sensing the source: L. Heiss et al., "Modeling Effects of Dynamic BTI Degradation on
  Analog and Mixed-Signal CMOS Circuits" (MOS-AK/GSA Workshop 2013), section 3, "New Simulation
  Method for NBTI in Analog CMOS Circuits". Its dynamic (recovering) model is not used: this
  element is the static one, with t a parameter.

## Vsg_ref: which operating point

The first integrator's test-mode offset deck (`benches/integ1_offset.sp`'s circuit and readings:
ideal phases, DAC held, AP = AN = 0.4 V, a VTST level), tt, 1.32 V, 125 C, no mismatch, at the
instant the deck reads x1 after M2 = 8 integrations (1 ns before P1 falls in cycle nrst + 8),
with both elements at ten years in place; Vsg_ref is the INN-side device's Vsg there (the loop
through Ci holds both device-side gates together, so the INP side reads within 3 uV). Found as a
fixed point by `aging/stress_table.py` and written into `aging/stress_table.csv`'s header
(`# vsg_ref_v:`); the benches take it from there.

**First definition, and why it failed.** Vsg_ref as the pair's Vsg in the same deck without the
elements, 0.424481 V, gave 47.25 mV (INN) and 51.97 mV (INP) at the anchor (iteration 1 of
`make stress-table`'s run at this commit), 5.5 % low against the 0.5 % row. Cause: the element
lifts each gate by about 50 mV, the tail follows, and the pair's source-to-bulk bias (bulk at VDD)
falls by as much, so the body effect lowers |Vth| and the device-side Vsg drops by 7.2 mV; the
element senses that Vsg (R10), and (0.4177/0.4245)^3.5 = 0.945. Fix: Vsg_ref is the device-side
Vsg with the elements at ten years, by iteration: 0.424481, 0.417677, 0.417301, 0.417280,
0.417279 V (shifts 49.9994 and 54.9983 mV at the last step).

The element follows Vsg within a cycle. Averaged over the last cycle the shifts read 50.022 and
55.011 mV against 49.992 and 54.991 mV at the reading instant (`signoff sim signoff/tetdrift.toml
aging --corner tt`, extracted ota1, caps1 and cmfb1).

## dvos: what it is and its sign

dvos_10y_mv = vos with the elements at ten years minus vos with them at t = 0 (same deck, same
session), vos being `integ1_offset.sp`'s: x1 = OUTP - OUTN's drift per cycle over the drift per
cycle per volt of AP - AN (a1, measured in the t = 0 run). A positive dvos moves x1 as a positive
AP - AN does. At tt without mismatch only the 10 % difference of the two shifts shows: the INP-side
device (XM1) shifting more reads as a positive OTA offset (INP - INN), which the integrator refers
to its input with (Cs + Cr + Cp_S) / (2 Cs), about 1.003: dvos = +5.015 mV at 1.32 V, 125 C
against a shift difference of 5.00 mV.

## Tool facts met on the way

- OpenVAF makes every Verilog-A parameter a model parameter: ngspice refused `r=1.1` on the
  instance line ("unknown parameter (r)"). r, t and vsgref carry `(* type="instance" *)`.
- `$finish` in the element does not make ngspice exit non-zero; the element prints
  "bti: vsgref must be given and positive", and `aging/agedeck.py` fails a run whose log holds
  "bti: " or lacks a figure.
- In ngspice's expressions `ge` is an operator (>=): a node named ge cannot be used in `let`.
- The table runs caps1 and cmfb1 from their schematics (signoff extracts them itself at run
  time); the check row's run, on their extraction, read dvos 5.108 mV against the table's
  5.015 mV (ratio 1.019) and a1 0.24998 against 0.24989.
