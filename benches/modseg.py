"""Run a long whole-modulator deck (mod_dc, testmode) in segments that start again from checkpoints.

benches/modrun.py (signoff's runs) and scripts/rundeck.py (make modulator, make testmode) call run().

Why (docs/notes/transient-cost.md, review C1): a 297-cycle transient stops on 'Timestep too small'
now and then, at a clock edge, at any settings tried, and a stop that costs a whole new run from
t = 0 doubled a run's time (a time-out) or, where every attempt stopped, failed it. Here a stop
costs at most a few cycles: each segment (benches/runseg.inc) writes every node voltage with
ngspice's wrnodev at checkpoints in the middle of phase 2 ((n + 1/4) T, n = 12, 16, 20, ...), and
when it stops the next segment starts from its last checkpoint (the checkpoint's .ic lines, the
clock and RSTN in absolute time: benches/tetdrift_tb.inc's tck0). The ladder of settings:

    level 0: the deck's own (benches/tetdrift_tb.inc: reltol 1e-4, trtol 40, 50 ns limit);
    level 1: reltol 1e-4, trtol 7, 20 ns (the reference's);   level 2: the same with a 10 ns limit.
Every level keeps reltol 1e-4: a rescue segment at reltol 3e-4 (the level 2 of the first ladder)
started from a checkpoint left the comparator's latch in a wrong state at each of its pauses
(docs/notes/transient-cost.md).

A segment that stops goes on from its last checkpoint at level 1 or, if it stopped before passing
one, from its own start a level higher; every segment after the first stop runs to the end at the
level it starts with. (A first version handed back to level 0 after two checkpoints; at trtol 40
and looser, a level-0 segment started from a checkpoint left the comparator's SR latch in a wrong
state at many of its later pauses, in runs of this deck outside signoff; the one reference run at
trtol 7 that went on from checkpoints, five times, shows no such cycle:
docs/notes/transient-cost.md.) The run fails when a segment stops at the last level, when ngspice
reports any other error, or after 60 segments.
With reference=True level 0 is reltol 1e-4, trtol 7 with 20 ns whatever the deck's settings are
(the reference of the accuracy check).

The figures are measured here from the segments' saved vectors joined end to end (each segment's
points from its start up to the start of the next): the window is cycles 33-288 after release,
t0 = 41 T to t1 = 297 T; values at an instant are linear interpolations between points (as
ngspice's meas ... find ... at), means are trapezoidal integrals over the window divided by its
length (as meas ... avg). The cost is ngspice's own counts (rusage) summed over every segment,
stopped ones included, divided by the run's 297 cycles.
"""
import bisect
import importlib.util
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
T = 1 / 512e3
NCYC = 288                                 # cycles after release in mod_dc.sp and testmode.sp
TEND = (9 + NCYC) * T + 10e-9              # tetdrift_tb.inc's tend
T0, T1 = 41 * T, 297 * T                   # the window: cycles 33-288 after release
LADDER = [None, ("1e-4", "7", "20n"), ("1e-4", "7", "10n")]
REFERENCE = [("1e-4", "7", "20n"), ("1e-4", "7", "10n"), ("1e-4", "7", "5n")]
MAX_SEGMENTS = 60
STOP = "Timestep too small"
# ngspice lines that void a run (a stop is handled by the next segment, so it is not among them)
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Unable to open|no such vector|singular matrix", re.I)
NONE_RAN = re.compile(r"incomplete or empty netlist|no simulations run")

def _load_costs():
    spec = importlib.util.spec_from_file_location("costs", ROOT / "benches/costs.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


costs = _load_costs()       # benches/costs.py reads ngspice's rusage counts


class RunFailed(Exception):
    pass


def read_data(path):
    """A segment's seg.txt (wrdata with wr_vecnames): {name: [values]} with 'time' relative."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    keep = [i for i, name in enumerate(names) if name != "time" or i == 0]
    if not names or names[0] != "time":
        raise RunFailed(f"{path}: no time column in the written vectors")
    columns = {names[i]: [] for i in keep}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise RunFailed(f"{path}:{number}: {len(words)} values where the header has {len(names)}")
        for i in keep:
            columns[names[i]].append(float(words[i]))
    return columns


def last_counts(text, where):
    """ngspice's rusage counts (the last report of one segment's log), by benches/costs.py."""
    try:
        return costs.last_counts(text)
    except ValueError as error:
        raise RunFailed(f"{error} ({where})") from None


def run_segment(folder, lines, env):
    """One ngspice run of a segment; returns its log (stdout) and whether it stopped, which is not
    an error here.

    ngspice in batch mode exits 1 with 'no simulations run' when its only transient stopped before
    the first checkpoint's pause; that is taken as the stop it is. Any other error fails the run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "seg.sp").write_text("\n".join(lines + [".end"]) + "\n")
    for stale in ("seg.txt", "cka.ic", "ckb.ic"):
        (folder / stale).unlink(missing_ok=True)
    # ngspice's messages (stderr) would cut into the printed lines (stdout) in one file: two files
    with open(folder / "seg.log", "w") as out, open(folder / "seg.err", "w") as err:
        code = subprocess.call(["ngspice", "-b", "seg.sp"], cwd=folder, stdout=out, stderr=err, env=env)
    text = (folder / "seg.log").read_text(errors="replace")
    both = text + (folder / "seg.err").read_text(errors="replace")
    fatal = [line.strip() for line in both.split("\n") if FATAL.search(line)]
    if STOP in both:
        fatal = [line for line in fatal if not NONE_RAN.search(line)]
        code = 0 if code == 1 and not fatal else code
    if code:
        raise RunFailed(f"ngspice exited with {code} (see {folder / 'seg.log'})")
    if fatal:
        raise RunFailed(f"ngspice reported '{fatal[0]}' (see {folder / 'seg.log'})")
    return text, STOP in both


def checkpoint_file(where, start, when):
    """The file (cka.ic or ckb.ic) of the segment in `where` that holds the checkpoint at `when`.

    wrnodev heads it with the time relative to the segment's start (six digits)."""
    for name in ("cka.ic", "ckb.ic"):
        path = where / name
        if path.exists():
            found = re.search(r"Recorded at simulation time:\s*(\S+)", path.read_text()[:400])
            if found and abs(start + float(found[1]) - when) < 1e-9 + 1e-5 * when:
                return path
    raise RunFailed(f"no checkpoint file in {where} holds the checkpoint at {when:g} s")


def run(deck, folder, head, params, env, reference=False, note=print):
    """Run benches/<deck>.sp to its end in segments; returns (figures, bits, segment notes).

    head: the lines before the deck (models, options, temperature, the cells' .include lines);
    params: the .param lines that come last and win (signoff's, or the make target's);
    env: ngspice's environment (its SPICE_USERINIT_DIR holds the .spiceinit with the OSDI lines)."""
    ladder = REFERENCE if reference else LADDER
    start, checkpoint, level = 0.0, None, 0
    pieces, notes = [], []
    total = dict.fromkeys(costs.COUNTS, 0)
    while True:
        if len(pieces) >= MAX_SEGMENTS:
            raise RunFailed(f"{MAX_SEGMENTS} segments did not reach the end (see {folder})")
        where = folder / f"seg{len(pieces) + 1:02d}"
        lines = [f"* {deck}, segment {len(pieces) + 1}: written by benches/modseg.py"] + head
        lines.append(f'.include "{ROOT / "benches" / (deck + ".sp")}"')
        if checkpoint:
            lines.append(f'.include "{checkpoint}"')
        lines.append(f".param tck0={start!r} tseg=1.0")
        if ladder[level]:
            reltol, trtol, tmax = ladder[level]
            lines += [f".option reltol={reltol} trtol={trtol}", f".param tmax={tmax}"]
        lines += params
        text, stopped = run_segment(where, lines, env)
        counts = last_counts(text, where / "seg.log")
        for key in total:
            total[key] += counts[key]
        stops = [float(v) for v in re.findall(r"(?m)^ck_abs\s*=\s*(\S+)\s*$", text)]
        ends = re.findall(r"(?m)^seg_end_abs\s*=\s*(\S+)\s*$", text)
        if len(ends) != 1:
            raise RunFailed(f"the segment printed no seg_end_abs (see {where / 'seg.log'})")
        end = float(ends[0])
        data = read_data(where / "seg.txt")
        settings = "the deck's" if not ladder[level] else "reltol {}, trtol {}, {} limit".format(*ladder[level])
        notes.append(f"segment {len(pieces) + 1}: {start * 1e6:.3f}-{end * 1e6:.3f} us, level {level} ({settings}), "
                     f"{'stopped' if stopped else 'ran'}, {counts['iterations']} iterations")
        note(notes[-1])
        if not stopped and end >= TEND - 1e-9:
            pieces.append((start, float("inf"), data))
            break
        if not stopped and not stops:
            raise RunFailed(f"a segment ended at {end:g} s without a stop or a checkpoint (see {where / 'seg.log'})")
        if stopped and stops and stops[-1] >= end - 1e-15:
            # the stop came on the step right after this checkpoint's point: not a pause (runseg.inc)
            stops = stops[:-1]
        progress = bool(stops) and stops[-1] > start + 1e-12
        if stopped and not progress:
            level += 1
            if level >= len(ladder):
                raise RunFailed(f"the transient stopped at every level from {start:g} s (see {folder})")
            pieces.append((start, start, data))      # nothing of it is kept
            continue
        pieces.append((start, stops[-1], data))
        checkpoint = checkpoint_file(where, start, stops[-1])
        start, level = stops[-1], max(level, 1)
    joined = join(pieces)
    cycles = TEND / T
    figures = {"iter_per_cycle": total["iterations"] / cycles, "points_per_cycle": total["accepted"] / cycles,
               "rejected_per_cycle": total["rejected"] / cycles}
    figures["cycles"] = TEND / T
    figures["segments"] = len(pieces)
    figures["restarts"] = len(pieces) - 1
    measured, bits = MEASURES[deck](joined)
    figures.update(measured)
    return figures, bits, notes


def join(pieces):
    """The segments' vectors end to end in absolute time: each from its start up to the next's."""
    names = None
    joined = {}
    for start, stop, data in pieces:
        if stop <= start:
            continue
        if names is None:
            names = list(data)
            joined = {name: [] for name in names}
        elif list(data) != names:
            raise RunFailed("segments wrote different vectors")
        for i, t in enumerate(data["time"]):
            t_abs = t + start
            if t_abs >= stop:
                break
            if joined["time"] and t_abs <= joined["time"][-1]:
                continue
            joined["time"].append(t_abs)
            for name in names[1:]:
                joined[name].append(data[name][i])
    if not joined or joined["time"][-1] < TEND - 1e-9:
        raise RunFailed("the joined run does not reach the end")
    return joined


def vector(data, name):
    if name not in data:
        raise RunFailed(f"no vector '{name}' among the written ones ({' '.join(data)})")
    return data[name]


def at(data, name, when):
    """Linear interpolation of a vector at an absolute time (ngspice's meas find ... at)."""
    time, values = data["time"], vector(data, name)
    i = bisect.bisect_left(time, when)
    if i == 0 or i >= len(time):
        raise RunFailed(f"{when:g} s is outside the run")
    t_a, t_b = time[i - 1], time[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (when - t_a) / (t_b - t_a)


def average(data, values, start, stop):
    """Trapezoidal mean of a sequence over [start, stop] (ngspice's meas ... avg from to)."""
    time = data["time"]
    first, last = bisect.bisect_right(time, start), bisect.bisect_left(time, stop)

    def value(when):
        i = bisect.bisect_left(time, when)
        return values[i - 1] + (values[i] - values[i - 1]) * (when - time[i - 1]) / (time[i] - time[i - 1])

    points = [(start, value(start))] + [(time[i], values[i]) for i in range(first, last)] + [(stop, value(stop))]
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (stop - start)


def bitstream(data):
    """BS read just before CLK's fall at the end of each cycle 33..288 after release, coded +1/-1."""
    half = vector(data, "vdd")[0] / 2
    bits = [1 if at(data, "bs", (9 + k) * T - 2e-9) > half else 0 for k in range(33, 289)]
    ones = sum(bits)
    return {"ones": ones, "mean": (2 * ones - 256) / 256}, bits


def measure_mod_dc(data):
    figures, bits = bitstream(data)
    supplies = [("vdd", "vdd#branch"), ("vrefp", "vrefp#branch"), ("vcmi", "vcmi#branch"), ("vocm", "vocm#branch")]
    power = [-sum(vector(data, v)[i] * vector(data, b)[i] for v, b in supplies) for i in range(len(data["time"]))]
    figures["p_uw"] = average(data, power, T0, T1) * 1e6
    x1 = [p - n for p, n in zip(vector(data, "xdut.x1p"), vector(data, "xdut.x1n"))]
    cm2 = [(p + n) / 2 for p, n in zip(vector(data, "xdut.xi2.gp"), vector(data, "xdut.xi2.gn"))]
    series = dict(data, x1d=x1, cm2=cm2)
    x2 = [p - n for p, n in zip(vector(data, "xdut.x2p"), vector(data, "xdut.x2n"))]
    series["x2d"] = x2
    # the state at release (9 T, the CLK fall that releases RSTN), where the model starts (review R6)
    figures["x1_0"] = at(series, "x1d", 9 * T - 5e-9)
    figures["x2_0"] = at(series, "x2d", 9 * T - 5e-9)
    figures["x1_32"] = at(series, "x1d", T0 - 5e-9)
    figures["x1_288"] = at(series, "x1d", T1 - 5e-9)
    figures["ota2_icm_err_mv"] = (at(series, "cm2", T1 - 5e-9) - 0.2) * 1e3
    return figures, bits


def measure_testmode(data):
    figures, bits = bitstream(data)
    when = T1 - 2e-9        # 2 ns before the CLK fall that ends phase 1 of cycle 288
    vtst = at(data, "vtst", when)
    figures["tm_ap_mv"] = (at(data, "xdut.ap", when) - vtst) * 1e3
    figures["tm_an_mv"] = (at(data, "xdut.an", when) - vtst) * 1e3
    figures["tm_vtst_mv"] = max(abs(figures["tm_ap_mv"]), abs(figures["tm_an_mv"]))
    return figures, bits


MEASURES = {"mod_dc": measure_mod_dc, "testmode": measure_testmode}
