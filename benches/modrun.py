"""Run one whole-modulator deck for signoff (its command-bench form).

    python3 benches/modrun.py mod_dc        (likewise testmode, cm_release, dac_order)

signoff runs this once for each corner and sample with SIGNOFF_HEADER (the corner's model
sections, options, temperature and parameters), SIGNOFF_NETLIST (the leaf cells, extracted where
drawn) and SIGNOFF_DIR (this run's folder) set. The header's .param lines come after the bench
deck so that they win over the deck's defaults (as in signoff's own decks).

The long decks (mod_dc, testmode: 297 cycles) run in segments through benches/modseg.py, which
runs a segment again a level up its ladder of settings when one stops on 'Timestep too small'
(docs/notes/transient-cost.md) and measures the figures from the joined segments: the bitstream
mean, the state-corrected mean (mean_exact; testmode's vos_uv, mod_dc's gain_err_pct) and the
cycles whose x1 step does not follow its bit (wrong_cycles, review D9); it writes the 256 bits to
SIGNOFF_DIR/bits.txt and a line a segment to SIGNOFF_DIR/segments.txt. (The production tester's
reading is simulated on the model through rtl/sinc3.sv, in the model bench: review D1.) The short decks
(cm_release, dac_order) run whole as <deck>.run.sp, with their own second and third attempt
(benches/runmod.inc): signoff voids a plain deck's run on the first attempt's stop message even
when a later attempt completes. Such a run failed unless the last attempt reached the end (fewer
stop messages than attempts); any other ngspice error fails it too.
Prints the figures and the cost a cycle (ngspice's own counts over every segment or attempt:
benches/costs.py, benches/modseg.py) and, for dac_order, the figures of benches/dac_order.py. It
exits non-zero on a failed run or a missing figure.
"""
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("mod_dc", "testmode", "cm_release", "dac_order")


def fail(message):
    print(f"modrun: {message}", file=sys.stderr)
    sys.exit(1)


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in DECKS:
        fail(f"usage: python3 benches/modrun.py {'|'.join(DECKS)}")
    deck = sys.argv[1]
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"{missing} is not set: this script runs under signoff's command-bench form")
    head = header.read_text().splitlines()
    params = [line for line in head if line.lower().startswith(".param")]
    others = [line for line in head if not line.lower().startswith(".param")]
    if deck in ("mod_dc", "testmode"):
        modseg = load("modseg")
        try:
            figures, bits, notes = modseg.run(deck, folder, others + [f'.include "{netlist}"'], params,
                                              dict(os.environ), note=lambda line: print(line, file=sys.stderr))
        except modseg.RunFailed as error:
            fail(str(error))
        (folder / "bits.txt").write_text(" ".join(map(str, bits)) + "\n")
        (folder / "segments.txt").write_text("\n".join(notes) + "\n")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return
    lines = [f"* {deck}: written by benches/modrun.py from signoff's header and cells"] + others
    lines += [f'.include "{netlist}"', f'.include "{ROOT / "benches" / (deck + ".sp")}"'] + params
    run_sp = folder / f"{deck}.run.sp"
    run_sp.write_text("\n".join(lines + [".end"]) + "\n")
    log = folder / f"{deck}.run.log"
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", run_sp.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if code:
        fail(f"ngspice exited with {code} (see {log})")
    # ngspice lines that void a run whatever the attempts, as in benches/modseg.py (a stop is
    # judged apart, below)
    modseg = load("modseg")
    fatal = [line.strip() for line in text.splitlines() if modseg.FATAL.search(line)]
    if fatal:
        fail(f"ngspice reported '{fatal[0]}' (see {log})")
    figures = re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)
    values = dict(figures)
    if "attempts" not in values or "cycles" not in values:
        fail(f"the deck printed no 'attempts' or 'cycles' (see {log})")
    stops = sum(modseg.STOP in line for line in text.splitlines())
    if stops >= float(values["attempts"]):
        fail(f"every attempt stopped ({stops} '{modseg.STOP}' in {values['attempts']} attempts; see {log})")
    for name, value in figures:
        print(f"{name} = {value}")
    try:
        costs = load("costs").per_cycle(text)
    except ValueError as error:
        fail(f"{error} (see {log})")
    print(f"iter_per_cycle = {costs['iterations']:.1f}")
    print(f"points_per_cycle = {costs['accepted']:.1f}")
    print(f"rejected_per_cycle = {costs['rejected']:.1f}")
    if deck == "dac_order":
        done = subprocess.run([sys.executable, str(ROOT / "benches/dac_order.py"), str(folder)],
                              capture_output=True, text=True)
        if done.returncode:
            fail(f"benches/dac_order.py: {done.stderr.strip() or done.stdout.strip()}")
        print(done.stdout, end="")


if __name__ == "__main__":
    main()
