"""Run a whole-modulator bench deck with ngspice directly, at any kit process, supply and temperature.

Used by `make modulator` and `make testmode`. It runs the deck in segments through
benches/modseg.py (as signoff's runs do) with a few header lines for the condition (the kit's
model sections for the process, the temperature, the leaf cells of signoff/tetdrift.toml's
library, schematic) and the condition's .param lines last, so that they win as they do in
signoff. Each run has its own folder under build/make/ and one ngspice thread a segment.

    python3 scripts/rundeck.py modulator --corner ss --vdd 1.08 --temp 0
    python3 scripts/rundeck.py testmode --vcm 0.2,0.4,0.6 --temp 125
    python3 scripts/rundeck.py modulator --corner ss --vdd 1.08 --temp 0 --res wcs --cap wcs --reference

--reference starts the segments at reltol 1e-4, trtol 7 with a 20 ns step limit instead of the
decks' own settings (benches/tetdrift_tb.inc): the reference of the accuracy check
(docs/notes/transient-cost.md). Each run prints its Newton iterations a cycle (ngspice's counts
over every segment), its segments and its bits.
"""
import argparse
import concurrent.futures
import importlib.util
import os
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


def load(name):
    """A module of benches/ (benches/modseg.py: the segmented whole-modulator run)."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(deck, process, res, cap, vdd, temp, params, tag, reference=False):
    """One whole run in segments (benches/modseg.py); returns (figures, elapsed seconds, folder).

    Raises RuntimeError on a failed run."""
    pdk = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    models = pdk / "libs.tech/ngspice/models"
    if not (models / "cornerMOSlv.lib").exists():
        raise RuntimeError(f"the IHP SG13G2 models are not under PDK_ROOT ({models})")
    folder = ROOT / "build/make" / tag
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((pdk / "libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"] + [f"osdi '{p}'" for p in osdi]) + "\n")
    head = [f"* {deck} at {process}, {vdd:g} V, {temp:g} C (res {res}, cap {cap}), written by scripts/rundeck.py",
            f".lib {models}/cornerMOSlv.lib mos_{process}",
            f".lib {models}/cornerRES.lib res_{res}",
            f".lib {models}/cornerCAP.lib cap_{cap}",
            ".option seed=1 method=gear reltol=1e-4",
            f".temp {temp:g}"]
    head += [f'.include "{path}"' for path in leaf_cells()]
    lines = [f".param vdd={vdd:g}"] + [f".param {name}={value:g}" for name, value in params.items()]
    modseg = load("modseg")
    start = time.monotonic()
    try:
        figures, bits, notes = modseg.run(deck, folder, head, lines, os.environ | {"SPICE_USERINIT_DIR": str(folder)},
                                          reference=reference, note=lambda line: None)
    except modseg.RunFailed as error:
        raise RuntimeError(f"{tag}: {error}") from None
    elapsed = time.monotonic() - start
    (folder / "segments.txt").write_text("\n".join(notes) + "\n")
    figures["bits"] = [str(bit) for bit in bits]
    return figures, elapsed, folder


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=("modulator", "testmode"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", default="1.2")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--res", default="typ")
    parser.add_argument("--cap", default="typ")
    parser.add_argument("--vcm", default="0.2,0.4,0.6")
    parser.add_argument("--reference", action="store_true", help="reltol 1e-4, trtol 7, 20 ns step limit")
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
            print(f"  corrected mean  {figures['mean_exact']:+.6f} FS (bits 32-287 and x1's change over the window; "
                  f"DC gain error {figures['gain_err_pct']:+.3f} %)")
            print(f"  wrong cycles    {figures['wrong_cycles']}"
                  + (f" (first: cycle {figures['first_wrong_cycle']})" if figures['wrong_cycles'] else "")
                  + " (x1 steps that do not follow the bit that drives them)")
            print(f"  power           {figures.get('p_uw', float('nan')):.1f} uW")
            print(f"  cost            {figures['iter_per_cycle']:.0f} Newton iterations and "
                  f"{figures['points_per_cycle']:.0f} accepted timepoints a cycle, "
                  f"{figures['segments']} segment(s), {figures['restarts']} run again after a stop and "
                  f"{figures['redone_segments']} after a wrong cycle")
            print(f"  elapsed         {elapsed:.0f} s   (segments: {(log / 'segments.txt').relative_to(ROOT)})")
            print(f"  bits 33-288     {''.join(figures['bits'])}")
        else:
            with concurrent.futures.ThreadPoolExecutor(len(levels)) as pool:
                jobs = [pool.submit(run, "testmode", process, res, cap, vdd, temp, {"vcm": level},
                                    f"testmode_{name}_vcm{level:g}", args.reference) for level in levels]
                results = [job.result() for job in jobs]
            print(f"test mode at {process}, {vdd:g} V, {temp:g} C (res {res}, cap {cap}): bitstream mean, cycles 33-288")
            print("  " + "".join(f"{'VCM=' + format(level, 'g') + ' V':>14}" for level in levels))
            print("  " + "".join(f"{figures['mean']:>+14.4f}" for figures, _, _ in results) + "   (bitstream mean, FS)")
            print("  " + "".join(f"{figures['vos_uv']:>+11.1f} uV" for figures, _, _ in results)
                  + "   (offset from the corrected mean)")
            print("  " + "".join(f"{figures['wrong_cycles']:>14d}" for figures, _, _ in results)
                  + "   (wrong cycles)")
            print("  " + "".join(f"{figures['iter_per_cycle']:>10.0f} it/c" for figures, _, _ in results)
                  + "   (Newton iterations a cycle)")
            print(f"  elapsed {max(e for _, e, _ in results):.0f} s (runs side by side)")
    except RuntimeError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
