"""Run a whole-modulator bench deck with ngspice directly, at any kit process, supply and temperature.

Used by `make modulator` and `make testmode`. It writes a run deck of a few header lines (the kit's
model sections for the process, the temperature, the leaf cells of signoff/tetdrift.toml's library)
around the unchanged bench deck, with the condition's .param lines last, so that they win as they
do in signoff. Each run has its own folder under build/make/ and one ngspice thread.

    python3 scripts/rundeck.py modulator --corner ss --vdd 1.08 --temp 0
    python3 scripts/rundeck.py testmode --vcm 0.2,0.4,0.6 --temp 125
    python3 scripts/rundeck.py modulator --corner ss --vdd 1.08 --temp 0 --res wcs --cap wcs --reference

--reference runs the deck at signoff's reltol 1e-4 with a 20 ns step limit whatever the
whole-modulator decks' own settings (benches/tetdrift_tb.inc) are: the reference of the accuracy
check of other settings (docs/notes/transient-cost.md). Today the decks' first attempt uses the
same settings; a stopped attempt is run again with others (benches/runmod.inc). Each run also prints its Newton iterations a
cycle (benches/costs.py) and its bits.
"""
import argparse
import concurrent.futures
import importlib.util
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "wcs", "bcs")
VDD_RANGE, TEMP_RANGE, VCM_RANGE = (1.08, 1.32), (0.0, 125.0), (0.2, 0.6)


class BadInput(Exception):
    pass


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise BadInput(f"{name}={text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise BadInput(f"{name}={text!r} is not a finite number")
    return value


def numbers(name, text):
    words = [word.strip() for word in text.split(",")]
    if not text.strip() or any(not word for word in words):
        raise BadInput(f"{name}={text!r} is not a comma-separated list of numbers (example: {name}=0.2,0.4,0.6)")
    return [number(name, word) for word in words]


def choice(name, text, choices):
    if text not in choices:
        raise BadInput(f"{name}={text!r} is not one of: {' '.join(choices)}")
    return text


def warn_outside(name, value, bounds, unit):
    if not bounds[0] <= value <= bounds[1]:
        print(f"warning: {name} = {value:g} {unit} is outside the specification's range "
              f"{bounds[0]:g} to {bounds[1]:g} {unit}; running anyway", file=sys.stderr)


def leaf_cells():
    config = tomllib.loads((ROOT / "signoff/tetdrift.toml").read_text())
    library = config["library"]
    return [ROOT / library["schematic"].format(cell=cell) for cell in library["cells"]]


def costs_of(text):
    """Iterations and timepoints a cycle, by benches/costs.py's reading of a run's log."""
    spec = importlib.util.spec_from_file_location("costs", ROOT / "benches/costs.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.per_cycle(text)


def run(deck, process, res, cap, vdd, temp, params, tag, reference=False):
    """One ngspice run; returns (figures, elapsed seconds, log path). Raises RuntimeError on a failed run."""
    pdk = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    models = pdk / "libs.tech/ngspice/models"
    if not (models / "cornerMOSlv.lib").exists():
        raise RuntimeError(f"the IHP SG13G2 models are not under PDK_ROOT ({models})")
    folder = ROOT / "build/make" / tag
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((pdk / "libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"] + [f"osdi '{p}'" for p in osdi]) + "\n")
    lines = [f"* {deck} at {process}, {vdd:g} V, {temp:g} C (res {res}, cap {cap}), written by scripts/rundeck.py",
             f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{res}",
             f".lib {models}/cornerCAP.lib cap_{cap}",
             ".option seed=1 method=gear reltol=1e-4",
             f".temp {temp:g}"]
    lines += [f'.include "{path}"' for path in leaf_cells()]
    lines += [f'.include "{ROOT / "benches" / (deck + ".sp")}"', f".param vdd={vdd:g}"]
    lines += [f".param {name}={value:g}" for name, value in params.items()]
    if reference:
        lines += [".option reltol=1e-4 trtol=7", ".param tmax=20n"]
    (folder / "run.sp").write_text("\n".join(lines + [".end"]) + "\n")
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    elapsed = time.monotonic() - start
    text = (folder / "run.log").read_text(errors="replace")
    bad = [line for line in text.split("\n")
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Unable to open", line)]
    figures = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}
    # benches/runmod.inc runs again when an attempt stops: the run failed only if every attempt did.
    stops = [line for line in text.split("\n") if "Timestep too small" in line]
    if len(stops) >= figures.get("attempts", 1):
        bad += stops
    if done.returncode or bad or "mean" not in figures:
        reason = bad[0].strip() if bad else f"exit code {done.returncode}" if done.returncode else "no mean printed"
        raise RuntimeError(f"{tag}: ngspice failed ({reason}); see {(folder / 'run.log').relative_to(ROOT)}")
    try:
        figures.update({f"{name}_per_cycle": value for name, value in costs_of(text).items()})
    except ValueError as error:
        raise RuntimeError(f"{tag}: {error}; see {(folder / 'run.log').relative_to(ROOT)}") from None
    bits = re.search(r'(?m)^"?bits: ([01 ]+)"?\s*$', text)
    figures["bits"] = bits[1].split() if bits else []
    return figures, elapsed, folder / "run.log"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=("modulator", "testmode"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", default="1.2")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--res", default="typ")
    parser.add_argument("--cap", default="typ")
    parser.add_argument("--vcm", default="0.2,0.4,0.6")
    parser.add_argument("--reference", action="store_true", help="signoff's reltol 1e-4, 20 ns step limit")
    args = parser.parse_args()
    try:
        process = choice("CORNER", args.corner, PROCESSES)
        res, cap = choice("RES", args.res, PASSIVES), choice("CAP", args.cap, PASSIVES)
        vdd, temp = number("VDD", args.vdd), number("TEMP", args.temp)
        levels = numbers("VCM", args.vcm) if args.bench == "testmode" else []
    except BadInput as error:
        sys.exit(f"error: {error}. Nothing was run.")
    warn_outside("VDD", vdd, VDD_RANGE, "V")
    warn_outside("TEMP", temp, TEMP_RANGE, "C")
    for level in levels:
        warn_outside("VCM", level, VCM_RANGE, "V")
    name = f"{process}_{vdd:g}V_{temp:g}C_{res}_{cap}" + ("_reference" if args.reference else "")
    try:
        if args.bench == "modulator":
            figures, elapsed, log = run("mod_dc", process, res, cap, vdd, temp, {}, f"modulator_{name}",
                                        args.reference)
            print(f"modulator at {process}, {vdd:g} V, {temp:g} C (res {res}, cap {cap}), 0.25 FS DC input:")
            print(f"  bitstream mean  {figures['mean']:+.4f} FS (0.25 applied; cycles 33-288 after release)")
            print(f"  power           {figures.get('p_uw', float('nan')):.1f} uW")
            print(f"  cost            {figures['iterations_per_cycle']:.0f} Newton iterations and "
                  f"{figures['accepted_per_cycle']:.0f} accepted timepoints a cycle, "
                  f"{figures.get('attempts', 1):g} attempt(s)")
            print(f"  elapsed         {elapsed:.0f} s   (log: {log.relative_to(ROOT)})")
            print(f"  bits 33-288     {''.join(figures['bits'])}")
        else:
            with concurrent.futures.ThreadPoolExecutor(len(levels)) as pool:
                jobs = [pool.submit(run, "testmode", process, res, cap, vdd, temp, {"vcm": level},
                                    f"testmode_{name}_vcm{level:g}", args.reference) for level in levels]
                results = [job.result() for job in jobs]
            print(f"test mode at {process}, {vdd:g} V, {temp:g} C (res {res}, cap {cap}): bitstream mean, cycles 33-288")
            print("  " + "".join(f"{'VCM=' + format(level, 'g') + ' V':>14}" for level in levels))
            print("  " + "".join(f"{figures['mean']:>+14.4f}" for figures, _, _ in results))
            print("  " + "".join(f"{figures['iterations_per_cycle']:>10.0f} it/c" for figures, _, _ in results)
                  + "   (Newton iterations a cycle)")
            print(f"  elapsed {max(e for _, e, _ in results):.0f} s (runs side by side)")
    except RuntimeError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
