"""Cost of a whole-modulator transient, from ngspice's own counts (review C1, R13).

benches/modrun.py calls per_cycle() on the log of a short deck's run (cm_release, dac_order; the
long decks' runs in segments sum the same counts in benches/modseg.py); `python3 benches/costs.py
DIR` reads DIR/run.log (or $SIGNOFF_DIR's) by hand. The deck prints `cycles = N` (the clock
cycles it simulated, reset included) and, after each transient it ran, ngspice's `rusage all`
report ("Transient iterations = ...", "Accepted timepoints = ...", "Rejected timepoints = ...").
Prints the Newton iterations, accepted and rejected timepoints a cycle; counts, not seconds, so
they are the same from run to run on any machine.
Exits non-zero when a count or the cycle count is missing: a cost that can't be read is no pass.
"""
import os
import re
import sys

COUNTS = {
    "iterations": r"^Transient iterations\s*=\s*(\d+)\s*$",
    "accepted": r"^Accepted timepoints\s*=\s*(\d+)\s*$",
    "rejected": r"^Rejected timepoints\s*=\s*(\d+)\s*$",
}


def last_counts(text):
    """ngspice's counts in the last rusage report of a log: {iterations, accepted, rejected}.

    They are cumulative over the analyses of one ngspice session, so the last report counts every
    attempt a deck made (benches/runmod.inc runs another when one stops). Raises ValueError when
    one is missing."""
    result = {}
    for name, pattern in COUNTS.items():
        found = [int(v) for v in re.findall(pattern, text, flags=re.M)]
        if not found:
            raise ValueError(f"no '{name}' count of ngspice's rusage report in the log")
        result[name] = found[-1]
    return result


def per_cycle(text):
    """Iterations, accepted and rejected timepoints a cycle from a run's log text.

    Raises ValueError when the cycle count or one of ngspice's counts is missing."""
    cycles = re.findall(r"^cycles\s*=\s*([0-9.eE+-]+)\s*$", text, flags=re.M)
    if len(cycles) != 1 or float(cycles[0]) <= 0:
        raise ValueError(f"the log must hold one line 'cycles = N' (found {len(cycles)})")
    cycles = float(cycles[0])
    return {name: count / cycles for name, count in last_counts(text).items()}


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        costs = per_cycle(open(path, errors="replace").read())
    except (OSError, ValueError) as err:
        sys.exit(f"costs: {path}: {err}")
    print(f"iter_per_cycle = {costs['iterations']:.1f}")
    print(f"points_per_cycle = {costs['accepted']:.1f}")
    print(f"rejected_per_cycle = {costs['rejected']:.1f}")


if __name__ == "__main__":
    main()
