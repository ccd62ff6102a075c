#!/usr/bin/env python3
"""flow: the sinc3 decimator's ORFS flow on ihp-sg13g2 (flow/config.mk), a command bench.

Runs, from the project's root, with NUM_CORES=2 and TMPDIR=/tmp (Yosys' abc hangs where TERM is
unset or dumb and TMPDIR is long):
  make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<work>          (RTL to GDS)
  make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<work> drc      (KLayout)
from an empty <work> ($SIGNOFF_DIR/orfs, or build/flow when run by hand), and prints from the
flow's own reports, at the flow's one corner (the platform's typical Liberty, typ_1p20V_25C):
  setup_slack_ns          finish__timing__setup__ws of logs/.../6_report.json
  hold_slack_ns           finish__timing__hold__ws of the same
  route_drc_violations    the detailed router's count after its last iteration
                          (detailedroute__route__drc_errors of logs/.../5_2_route.json)
  klayout_drc_violations  the flow's KLayout DRC (platform deck sg13g2_minimal.lydrc):
                          reports/.../6_drc_count.rpt
  klayout_drc_density     of those, the items of global density and fill-coverage rules
  std_cells               placed standard cells, fill cells left out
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
    for target, log in ((None, "flow.log"), ("drc", "drc.log")):
        cmd = base + ([target] if target else [])
        with open(os.path.join(work, log), "w") as f:
            r = subprocess.run(cmd, cwd=ROOT, env=env, stdout=f, stderr=subprocess.STDOUT)
        if r.returncode != 0:
            with open(os.path.join(work, log)) as f:
                sys.stderr.write(f.read()[-4000:])
            fail(f"'{' '.join(cmd[3:])}' exited {r.returncode} (log {os.path.join(work, log)})")

    logs = os.path.join(work, "logs", "ihp-sg13g2", "sinc3", "base")
    reports = os.path.join(work, "reports", "ihp-sg13g2", "sinc3", "base")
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
