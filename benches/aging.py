#!/usr/bin/env python3
"""aging: the aging element's anchor and the stress table's check, a command bench (reviews R9, R10).

Runs at signoff's condition (the rows: tt, 1.32 V, 125 C). It compiles aging/bti.va with OpenVAF
into its run folder, makes a copy of signoff's cells ($SIGNOFF_NETLIST: ota1 extracted, fingers
merged) with the element in series with each of OTA1's input gates (aging/agedeck.py: XM1, gate
INP, r = 1.1; XM2, gate INN, r = 1.0), Vsg_ref from aging/stress_table.csv's header, and runs:

  * the first integrator's test-mode offset deck (benches/integ1_offset.sp's circuit and readings:
    ip/integ1.spice in benches/integ1_tb.inc, AP = AN = 0.4 V, x1 read 1 ns before P1 falls after
    M1 = 2 and M2 = 8 integrations) three times in one session: elements at ten years, elements at
    t = 0, and t = 0 with AP - AN = +1 mV (the charge gain a1);
      shift_inp_mv, shift_inn_mv   each element's output (device gate - external gate) at the M2
                                   reading instant, elements at ten years: the anchor (55.0, 50.0)
      vsg_inp_v, vsg_inn_v         each device's own Vsg (TAIL to its gate) there
      shift_t0_uv                  the larger |output| of the two elements at t = 0, same instant
      dvos_mv                      vos (x1 drift per cycle over a1) at ten years minus at t = 0
      dvos_table_mv, dvos_ratio    the committed CSV's row at this VDD and temperature, and
                                   dvos_mv / dvos_table_mv
  * a deck with one element (INN side, ten years) before a pMOS of the pair's size, source at VDD,
    external gate swept from the source to 0.6 V above it (device-side Vsg from 0 to -0.6 V):
      shift_vsg0_uv                the largest |output| over the sweep (zero stress: Vsg <= 0)

Exits non-zero if OpenVAF or ngspice fails, the CSV or its row is missing, or a figure is missing.
Environment (signoff's command-bench form): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDD, SIGNOFF_TEMP.
"""
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "aging"))
import agedeck  # noqa: E402

CSV = os.path.join(ROOT, "aging", "stress_table.csv")


def fail(msg):
    print("aging: " + msg, file=sys.stderr)
    sys.exit(1)


def main():
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(var):
            fail("%s is not set (run as a signoff command bench)" % var)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    rundir = os.environ["SIGNOFF_DIR"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    if not os.path.exists(CSV):
        fail("aging/stress_table.csv is missing (make stress-table writes it)")
    table, rows = agedeck.read_table(CSV)
    try:
        vsgref = float(table["vsg_ref_v"])
    except (KeyError, ValueError):
        fail("aging/stress_table.csv has no number on its '# vsg_ref_v:' line")
    row = [r for r in rows if abs(r["vdd_v"] - vdd) < 1e-6 and abs(r["temp_c"] - temp) < 1e-6]
    if len(row) != 1:
        fail("aging/stress_table.csv has %d rows at %g V, %g C (expected one)" % (len(row), vdd, temp))
    row = row[0]

    try:
        osdi = agedeck.compile_element(os.path.join(rundir, "bti.osdi"))
        cells = os.path.join(rundir, "cells_aged.spice")
        with open(cells, "w") as f:
            f.write("* signoff's cells with the aging elements in ota1 (benches/aging.py)\n"
                    + agedeck.aged_cells(open(netlist).read()))
        deck = agedeck.offset_deck("* aging: integ1 test-mode offset with the aging elements (benches/aging.py)",
                                   [".include " + header], cells, osdi, vsgref, gain=True)
        fig = agedeck.run_deck(rundir, "aging_integ1", deck, agedeck.figure_names(True))
        r = agedeck.results(fig)

        sweep = ["* aging: one element before a pMOS of the pair's size, Vsg <= 0 (benches/aging.py)",
                 ".param tstress=%.9g vsgref=%.9g" % (agedeck.T10Y, vsgref),
                 ".include " + header,
                 ".model bti_aging bti",
                 "VDD vdd 0 {vdd}",
                 "VGX gx vdd 0",
                 "NBTI gx gi vdd bti_aging r=1 t={tstress} vsgref={vsgref}",
                 "XM fn gi vdd vdd sg13_lv_pmos w=470.4u l=2.35u ng=48 m=1",
                 "VFN fn 0 0.3",
                 ".control",
                 "pre_osdi " + osdi,
                 "dc vgx 0 0.6 0.01",
                 "let d = abs(v(gi) - v(gx))",
                 "let shift_vsg0_uv = vecmax(d) * 1e6",
                 'echo "shift_vsg0_uv = $&shift_vsg0_uv"',
                 ".endc", ".end"]
        zero = agedeck.run_deck(rundir, "aging_vsg0", sweep, ["shift_vsg0_uv"])
    except agedeck.DeckError as err:
        fail(str(err))

    out = [("vsg_ref_v", vsgref),
           ("vsg_inp_v", fig["vsg_inp_aged"]),
           ("vsg_inn_v", fig["vsg_inn_aged"]),
           ("shift_inp_mv", fig["dvth_inp_aged"] * 1e3),
           ("shift_inn_mv", fig["dvth_inn_aged"] * 1e3),
           ("shift_inp_avg_mv", fig["dvth_inp_avg_aged"] * 1e3),
           ("shift_inn_avg_mv", fig["dvth_inn_avg_aged"] * 1e3),
           ("shift_t0_uv", max(abs(fig["dvth_inp_fresh"]), abs(fig["dvth_inn_fresh"])) * 1e6),
           ("shift_vsg0_uv", zero["shift_vsg0_uv"]),
           ("a1", r["a1"]),
           ("vos_fresh_uv", r["vos_fresh_uv"]),
           ("vos_aged_uv", r["vos_aged_uv"]),
           ("dvos_mv", r["dvos_mv"]),
           ("dvos_table_mv", row["dvos_10y_mv"]),
           ("dvos_ratio", r["dvos_mv"] / row["dvos_10y_mv"]),
           ("k_inp", r["k_inp"]),
           ("k_inn", r["k_inn"]),
           ("k_inp_table", row["k_inp"]),
           ("k_inn_table", row["k_inn"])]
    for name, value in out:
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main()
