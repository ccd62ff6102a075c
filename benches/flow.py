#!/usr/bin/env python3
"""flow: the sinc3 decimator's ORFS flow on ihp-sg13g2 (flow/config.mk), a command bench.

Runs, from the project's root, with NUM_CORES=2 and TMPDIR=/tmp (Yosys' abc hangs where TERM is
unset or dumb and TMPDIR is long):
  make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<work>          (RTL to GDS)
  klayout -zz -r flow/fill.py -rd in_gds=<results>/6_1_merged.gds -rd out_gds=<results>/6_final.gds
                                          (Activ, GatPoly and metal filler: flow/fill.py)
  make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<work> \
       -o <results>/6_final.gds drc                                               (KLayout)
from an empty <work> ($SIGNOFF_DIR/orfs, or build/flow when run by hand). The flow's drc target
re-merges the GDS and copies it over 6_final.gds on every call (its merge depends on a phony
target); make's -o (assume old) keeps it from doing so, so the deck reads the filled GDS, and the
bench fails if 6_final.gds changed all the same. It prints, from the flow's own reports, at the
flow's one corner (the platform's typical Liberty, typ_1p20V_25C):
  setup_slack_ns          finish__timing__setup__ws of logs/.../6_report.json
  hold_slack_ns           finish__timing__hold__ws of the same
  route_drc_violations    the detailed router's count after its last iteration
                          (detailedroute__route__drc_errors of logs/.../5_2_route.json)
  klayout_drc_violations  the flow's KLayout DRC (platform deck sg13g2_minimal.lydrc) on the
                          filled 6_final.gds: reports/.../6_drc_count.rpt
  klayout_drc_density     of those, the items of global density and fill-coverage rules
  std_cells               placed standard cells, fill cells left out
and, as comment lines, the densities before and after flow/fill.py (its own count over the outline)
and the deck's items. The slacks and the router's count are those of the layout before the fill.
The flow's `make lvs` is not run: it fails as installed on this machine.
A failed make, a missing report or an unread figure exits non-zero and prints no figure.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def fail(msg):
    print(f"flow: {msg}", file=sys.stderr)
    sys.exit(2)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail("FLOW_HOME is not set to ORFS's flow folder")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    sd = os.environ.get("SIGNOFF_DIR")
    work = os.path.join(sd, "orfs") if sd else os.path.join(ROOT, "build", "flow")
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    env = dict(os.environ, NUM_CORES="2", TMPDIR="/tmp")
    base = ["make", "-f", os.path.join(flow_home, "Makefile"),
            "DESIGN_CONFIG=flow/config.mk", f"WORK_HOME={work}"]
    logs = os.path.join(work, "logs", "ihp-sg13g2", "sinc3", "base")
    reports = os.path.join(work, "reports", "ihp-sg13g2", "sinc3", "base")
    results = os.path.join(work, "results", "ihp-sg13g2", "sinc3", "base")
    final_gds = os.path.join(results, "6_final.gds")

    def run(cmd, log):
        with open(os.path.join(work, log), "w") as f:
            r = subprocess.run(cmd, cwd=ROOT, env=env, stdout=f, stderr=subprocess.STDOUT)
        with open(os.path.join(work, log)) as f:
            text = f.read()
        if r.returncode != 0:
            sys.stderr.write(text[-4000:])
            fail(f"'{' '.join(cmd)}' exited {r.returncode} (log {os.path.join(work, log)})")
        return text

    run(base, "flow.log")
    fill_text = run(["klayout", "-zz", "-r", os.path.join(ROOT, "flow", "fill.py"),
                     "-rd", f"in_gds={os.path.join(results, '6_1_merged.gds')}",
                     "-rd", f"out_gds={final_gds}"], "fill.log")
    fill_lines = [ln for ln in fill_text.splitlines() if ln.startswith("fill: ")]
    if len(fill_lines) != 7:
        fail(f"flow/fill.py printed {len(fill_lines)} density lines, not 7 (log {work}/fill.log)")
    filled = os.stat(final_gds).st_mtime_ns
    run(base + ["-o", final_gds, "drc"], "drc.log")
    if os.stat(final_gds).st_mtime_ns != filled:
        fail("make drc rewrote 6_final.gds: the deck did not read the filled GDS")
    try:
        with open(os.path.join(logs, "6_report.json")) as f:
            fin = json.load(f)
        with open(os.path.join(logs, "5_2_route.json")) as f:
            route = json.load(f)
        with open(os.path.join(reports, "6_drc_count.rpt")) as f:
            drc_text = f.read().strip()
        lyrdb = ET.parse(os.path.join(reports, "6_drc.lyrdb")).getroot()
    except (OSError, ValueError, ET.ParseError) as e:
        fail(f"a report is missing or unreadable: {e}")

    figures = {}
    for name, key in (("setup_slack_ns", "finish__timing__setup__ws"),
                      ("hold_slack_ns", "finish__timing__hold__ws")):
        v = fin.get(key)
        if not isinstance(v, (int, float)):
            fail(f"{key} missing from 6_report.json")
        figures[name] = float(v)
    v = route.get("detailedroute__route__drc_errors")
    if not isinstance(v, int):
        fail("detailedroute__route__drc_errors missing from 5_2_route.json")
    figures["route_drc_violations"] = v
    if not re.fullmatch(r"\d+", drc_text):
        fail(f"6_drc_count.rpt does not hold a count: {drc_text!r}")
    figures["klayout_drc_violations"] = int(drc_text)
    # Rule names of the deck's density and fill-coverage rules: AFil, GFil, M<n>Fil, M<n>.j/k, TM<n>.c/d
    dens = re.compile(r"^'?(AFil\.|GFil\.|M\dFil\.|M\d\.j/k|TM\d\.c/d)")
    items = [(i.findtext("category") or "") for i in lyrdb.iter("item")]
    if len(items) != figures["klayout_drc_violations"]:
        fail(f"6_drc.lyrdb holds {len(items)} items, 6_drc_count.rpt {drc_text}")
    figures["klayout_drc_density"] = sum(1 for c in items if dens.match(c))
    for ln in fill_lines:
        print(f"# {ln}")
    for c in sorted(set(items)):
        print(f"# klayout drc: {c} x{items.count(c)}")
    # finish__design__instance__count__stdcell leaves the fill cells out (they are counted apart,
    # under class:fill_cell)
    total = fin.get("finish__design__instance__count__stdcell")
    if not isinstance(total, int):
        fail("finish__design__instance__count__stdcell missing from 6_report.json")
    figures["std_cells"] = total

    for k, v in figures.items():
        print(f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
