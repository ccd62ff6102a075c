#!/usr/bin/env python3
"""stress_table: aging/stress_table.csv, the rate table of the drift tool (make stress-table).

At tt (res and cap typ), over VDD 1.08, 1.14, 1.20, 1.26, 1.32 V and 0, 25, 50, 75, 100, 125 C,
the first integrator's test-mode offset deck (benches/integ1_offset.sp's circuit and readings,
built by aging/agedeck.py) runs on a copy of OTA1 with the aging element (aging/bti.va) in series
with each input gate, and writes per grid point:

  vsg_inp_v, vsg_inn_v  each input device's own source-to-gate voltage (TAIL to the device side of
                        its element), elements at ten years, read 1 ns before P1 falls after M2 = 8
                        integrations (the deck's x1 reading instant), AP = AN = 0.4 V;
  k_inp, k_inn          that device's rate K = dVth(10 y) / (10 y)^0.16 in mV s^-0.16, dVth read
                        across its element at the same instant;
  dvos_10y_mv           the deck's vos (x1 drift per cycle over the charge gain a1) with the
                        elements at ten years minus the same with the elements at t = 0, in mV.

Vsg_ref, the element's normalisation, is the pair's device-side Vsg at tt, 1.32 V, 125 C at that
instant with the elements at ten years in place (a fixed point: the element's output moves TAIL and
so, by the body effect, the Vsg that it senses); found first, by iteration on the INN-side device,
and written into the header. docs/notes/aging-element.md gives the reasons.

Netlists: ota1 from its extraction with fingers merged (build/extracted/ota1.merged.spice, as
signoff/tetdrift.toml simulates it; `make layout` builds it), the other leaf cells from their
schematics (ip/*.spice: signoff extracts caps1 and cmfb1 itself at run time). The kit's tt models,
gear, reltol 1e-4 and seed 1, as signoff's options; one ngspice thread a run, at most two runs at a
time. Runs in build/aging/. Exits non-zero if any run fails.
"""
import argparse
import concurrent.futures
import math
import os
import sys
import time
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import agedeck  # noqa: E402

ROOT = agedeck.ROOT
VDDS = (1.08, 1.14, 1.20, 1.26, 1.32)
TEMPS = (0, 25, 50, 75, 100, 125)
CSV = os.path.join(ROOT, "aging", "stress_table.csv")
OUT = os.path.join(ROOT, "build", "aging")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "ota1.merged.spice")


def cells_file():
    """The leaf cells as signoff/tetdrift.toml lists them, ota1 extracted, elements added."""
    if not os.path.exists(EXTRACTED):
        raise agedeck.DeckError("build/extracted/ota1.merged.spice is missing: run `make layout` first")
    config = tomllib.load(open(os.path.join(ROOT, "signoff", "tetdrift.toml"), "rb"))
    text = []
    for cell in config["library"]["cells"]:
        path = EXTRACTED if cell == "ota1" else os.path.join(ROOT, config["library"]["schematic"].format(cell=cell))
        text.append(open(path).read())
    out = os.path.join(OUT, "cells_aged.spice")
    with open(out, "w") as f:
        f.write("* leaf cells for aging/stress_table.py, ota1 extracted, aging elements added "
                "(generated at run time)\n" + agedeck.aged_cells("\n".join(text)))
    return out


def head(vdd, temp):
    models = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    if not os.path.exists(os.path.join(models, "cornerMOSlv.lib")):
        raise agedeck.DeckError("the IHP SG13G2 models are not under PDK_ROOT (%s)" % models)
    return [".lib %s/cornerMOSlv.lib mos_tt" % models,
            ".lib %s/cornerRES.lib res_typ" % models,
            ".lib %s/cornerCAP.lib cap_typ" % models,
            ".option seed=1 method=gear reltol=1e-4",
            ".temp %g" % temp,
            ".param vdd=%g" % vdd]


def environment():
    """A folder with a .spiceinit: one thread, the kit's OSDI models (as scripts/rundeck.py)."""
    pdk = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    osdi = sorted(os.path.join(pdk, f) for f in os.listdir(pdk) if f.endswith(".osdi"))
    with open(os.path.join(OUT, ".spiceinit"), "w") as f:
        f.write("\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
                          + ["osdi '%s'" % p for p in osdi]) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=OUT, OMP_NUM_THREADS="1")


def point(vdd, temp, cells, osdi, vsgref, env, gain=True, tag=None):
    tag = tag or "p_%gV_%gC" % (vdd, temp)
    deck = agedeck.offset_deck("* stress table point %s (aging/stress_table.py)" % tag, head(vdd, temp),
                               cells, osdi, vsgref, gain=gain)
    fig = agedeck.run_deck(OUT, tag, deck, agedeck.figure_names(gain), env)
    return fig


def find_vsgref(cells, osdi, env, log):
    """Fixed point of Vsg_ref = the INN-side device's Vsg with the elements at ten years."""
    fig = point(1.32, 125, cells, osdi, 1.0, env, gain=False, tag="vsgref_0")
    vref = fig["vsg_inn_fresh"]
    log("vsg_ref: fresh pair Vsg %.6f V (INP %.6f V)" % (vref, fig["vsg_inp_fresh"]))
    for i in range(1, 8):
        fig = point(1.32, 125, cells, osdi, vref, env, gain=False, tag="vsgref_%d" % i)
        new = fig["vsg_inn_aged"]
        log("vsg_ref: iteration %d, Vsg_ref %.7f V gives Vsg %.7f V (INP %.7f V), shifts %.4f / %.4f mV"
            % (i, vref, new, fig["vsg_inp_aged"], fig["dvth_inn_aged"] * 1e3, fig["dvth_inp_aged"] * 1e3))
        if abs(new - vref) < 2e-6:
            return new
        vref = new
    raise agedeck.DeckError("Vsg_ref did not settle in 7 iterations (last change %.3g V)" % (new - vref))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (at most 2)")
    args = parser.parse_args()
    jobs = max(1, min(2, args.jobs))
    os.makedirs(OUT, exist_ok=True)
    start, cpu0 = time.monotonic(), os.times()
    log = lambda s: print(s, flush=True)
    try:
        osdi = agedeck.compile_element(os.path.join(OUT, "bti.osdi"))
        cells = cells_file()
        env = environment()
        vsgref = find_vsgref(cells, osdi, env, log)
        log("vsg_ref = %.6f V" % vsgref)
        grid = [(v, t) for v in VDDS for t in TEMPS]
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            futures = {g: pool.submit(point, g[0], g[1], cells, osdi, vsgref, env) for g in grid}
            figs = {}
            for g in grid:
                figs[g] = futures[g].result()
                r = agedeck.results(figs[g])
                log("%5.2f V %4d C  Vsg %.4f / %.4f V  K %.4f / %.4f  dvos %+.4f mV  (a1 %.5f)"
                    % (g[0], g[1], figs[g]["vsg_inp_aged"], figs[g]["vsg_inn_aged"], r["k_inp"], r["k_inn"],
                       r["dvos_mv"], r["a1"]))
    except agedeck.DeckError as err:
        sys.exit("stress-table: %s" % err)
    rows = []
    for g in grid:
        fig, r = figs[g], agedeck.results(figs[g])
        # the element's output against the architecture's equation at the Vsg it sensed
        for side, rr in (("inp", agedeck.R_INP), ("inn", agedeck.R_INN)):
            want = agedeck.shift_formula(fig["vsg_%s_aged" % side], g[1], rr, vsgref=vsgref)
            got = fig["dvth_%s_aged" % side]
            if abs(got - want) > 1e-4 * want + 1e-9:
                sys.exit("stress-table: at %g V, %g C the %s element gave %.6g V, the equation %.6g V"
                         % (g[0], g[1], side.upper(), got, want))
            if abs(fig["dvth_%s_fresh" % side]) > 1e-9:
                sys.exit("stress-table: the %s element is not zero at t = 0" % side.upper())
        rows.append("%.2f,%d,%.6f,%.6f,%.6g,%.6g,%.6g" % (g[0], g[1], fig["vsg_inp_aged"], fig["vsg_inn_aged"],
                                                         r["k_inp"], r["k_inn"], r["dvos_mv"]))
    lines = ["# generated by aging/stress_table.py (make stress-table); do not edit",
             "# exponent: 0.16",
             "# unit: mV s^-0.16",
             "# corner: tt",
             "# m: 3.5",
             "# ea_ev: 0.12",
             "# r_inp: 1.1",
             "# r_inn: 1.0",
             "# vsg_ref_v: %.6f" % vsgref,
             "# dvos: dvos_10y_mv is the first integrator's input-referred offset after ten years of "
             "constant stress at the row's point minus the fresh one, in mV, with vos as "
             "benches/integ1_offset.sp reads it (x1 = OUTP - OUTN drift per cycle over the drift per "
             "cycle per volt of AP - AN), so a positive dvos moves x1 as a positive AP - AN does; "
             "at tt without mismatch it comes from the INP-side device (XM1) shifting 1.1 times "
             "the INN-side one",
             "vdd_v,temp_c,vsg_inp_v,vsg_inn_v,k_inp,k_inn,dvos_10y_mv"] + rows
    with open(CSV, "w") as f:
        f.write("\n".join(lines) + "\n")
    cpu = os.times()
    log("wrote aging/stress_table.csv: %d rows; %.0f s wall, %.0f s CPU in ngspice"
        % (len(rows), time.monotonic() - start, (cpu.children_user - cpu0.children_user)
           + (cpu.children_system - cpu0.children_system)))


if __name__ == "__main__":
    main()
