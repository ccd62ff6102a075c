#!/usr/bin/env python3
"""decimator: the sinc3 decimator's SystemVerilog bench (rtl/tb_sinc3.sv), a command bench.

Compiles rtl/sinc3.sv with rtl/tb_sinc3.sv in Icarus (iverilog -g2012), runs it (vvp) and prints
the bench's figures as `name = value`:
  fail_count            mismatches against the bench's convolution reference, wrong valid or
                        strobe, full-scale or 0.25 FS words off their numbers, cases short of words
  cases                 cases that ran to their end with the words they expect (6 of 6)
  cases_expected        6: all-ones, all-zeros, pseudo-random, 0.25 FS, TM change, reset mid-word
  full_scale_word       the all-ones case's last valid word (+16777216 = +2^24)
  neg_full_scale_word   the all-zeros case's last valid word (-16777216)
  dc_quarter_word       the 0.25 FS case's last valid word (4194304)
  words_checked         valid words compared with the reference, all cases
The bench runs on logic alone: no corner bears on it (no_corners in signoff/tetdrift.toml).
A compile error, a missing tool, a crash or a figure missing from the bench's output exits
non-zero and prints no figure. A bench that ran to its end with failures prints its figures
(fail_count > 0 fails the row) and exits 0, so that a planted fault is caught by the row.
Work folder: $SIGNOFF_DIR, or build/decimator when run by hand.
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURES = ["fail_count", "cases", "cases_expected", "full_scale_word", "neg_full_scale_word",
           "dc_quarter_word", "words_checked"]


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "decimator")
    os.makedirs(work, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"decimator: {tool} is not on PATH", file=sys.stderr)
            return 2
    vvp_file = os.path.join(work, "tb_sinc3.vvp")
    comp = subprocess.run(["iverilog", "-g2012", "-o", vvp_file,
                           os.path.join(ROOT, "rtl", "sinc3.sv"),
                           os.path.join(ROOT, "rtl", "tb_sinc3.sv")],
                          capture_output=True, text=True)
    if comp.returncode != 0:
        sys.stderr.write(comp.stdout + comp.stderr)
        print("decimator: compile failed", file=sys.stderr)
        return 2
    run = subprocess.run(["vvp", "-n", vvp_file], capture_output=True, text=True, cwd=work)
    with open(os.path.join(work, "tb_sinc3.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    values = {}
    for line in run.stdout.splitlines():
        m = re.fullmatch(r"\s*(\w+) = (-?\d+)\s*", line)
        if m and m.group(1) in FIGURES:
            values[m.group(1)] = int(m.group(2))
    missing = [n for n in FIGURES if n not in values]
    ended = ("sinc3 bench: PASS" in run.stdout) or ("sinc3 bench: FAIL" in run.stdout)
    if missing or not ended:
        sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
        print(f"decimator: the bench did not run to its end (missing: {missing})", file=sys.stderr)
        return 2
    if run.returncode != 0 and values["fail_count"] == 0 and values["cases"] == values["cases_expected"]:
        print(f"decimator: vvp exited {run.returncode} with no failure counted", file=sys.stderr)
        return 2
    for line in run.stdout.splitlines():
        if line.startswith(("case ", "FAIL")):
            print("#", line)
    for n in FIGURES:
        print(f"{n} = {values[n]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
