"""Run a long whole-modulator deck (mod_dc, testmode) in segments that start again from checkpoints.

benches/modrun.py (signoff's runs) and scripts/rundeck.py (make modulator, make testmode) call run().

Why (docs/notes/transient-cost.md, review C1): a 297-cycle transient stops on 'Timestep too small'
now and then, at a clock edge, at any settings tried, and a stop that costs a whole new run from
t = 0 doubled a run's time (a time-out) or, where every attempt stopped, failed it. Here a stop
costs at most one segment: the run is cut at checkpoints in the middle of phase 2 ((n + 1/4) T,
n = 12, 28, 44, ...: every CK_EVERY = 16 cycles), each segment a run of its own from the one
before's end (its node voltages, written there by ngspice's wrnodev, as .ic lines; the clock and
RSTN in absolute time: benches/tetdrift_tb.inc's tck0) to the next checkpoint, with no pause
inside (benches/runseg.inc). A segment that stops is run again from its own start a level up the
ladder of settings, and so is a segment in which a cycle's x1 step does not follow the bit that
drives it (check_segment: a wrong cycle, below); the segment after it goes back to level 0:

    level 0: the deck's own (benches/tetdrift_tb.inc: reltol 1e-4, trtol 40, 50 ns limit);
    level 1: reltol 1e-4, trtol 7, 20 ns (the reference's);   level 2: the same with a 10 ns limit.

Until review D9 a segment ran on past its checkpoints, pausing at each (`stop when`, `resume`) to
write it, and went on from the last one after a stop. In segments started from a checkpoint the
first step after some pauses flipped the comparator's SR latch, so that the DAC of that cycle took
the opposite of the bit on BS (x1 stepped the wrong way), at every setting tried (trtol 7 to 200,
reltol 1e-4 and 3e-4); segments from t = 0 showed none in the runs looked at
(docs/notes/checkpoint-pause.md). So no segment pauses any more, and every run counts the cycles
whose x1 step does not follow the bit that drives it (wrong_cycles, a row at 0). At the deck's
settings (trtol 40) a run without pauses still took one such cycle (make modulator at sf, 1.08 V,
0 C: one step of 1 ns over the whole of CLK's rising edge, accepted by the truncation-error check,
set the SR latch's next state before P2D fell; the note), so each segment's cycles are checked as
it ends and a segment with a wrong cycle is run again a level up; a wrong cycle that the last level
still takes stays in the run and in its count. The figures restarts (segments that stopped) and
redone_segments (segments run again for a wrong cycle) say what each run needed.
The run fails when a segment stops at the last level, when ngspice reports any other error, or
after 60 segments.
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
FS_V = 0.5                                 # full scale, V differential (specification)
A1 = 0.125                                 # x1's step per FS of input: 2 Cs / Ci1 x FS_V (architecture)
U_MOD_DC = 0.25                            # mod_dc.sp's input, FS (vin = 0.125 V)
STEP_TOL = 0.01                            # V: a wrong cycle's x1 step is 0.125-0.25 V off (wrong_cycles)
LADDER = [None, ("1e-4", "7", "20n"), ("1e-4", "7", "10n")]
REFERENCE = [("1e-4", "7", "20n"), ("1e-4", "7", "10n"), ("1e-4", "7", "5n")]
MAX_SEGMENTS = 60
CK_FIRST, CK_EVERY = 12, 16                # checkpoints at (n + 1/4) T, n = 12, 28, 44, ...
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

    ngspice in batch mode may exit 1 with 'no simulations run' when its transient stopped; that is
    taken as the stop it is. Any other error fails the run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "seg.sp").write_text("\n".join(lines + [".end"]) + "\n")
    for stale in ("seg.txt", "ck.ic"):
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


def checkpoints():
    """The checkpoint times (absolute): (n + 1/4) T for n = CK_FIRST, CK_FIRST + CK_EVERY, ... before
    the run's end, the middle of phase 2 (CLK low, nothing switching)."""
    times, n = [], CK_FIRST
    while (n + 0.25) * T < TEND - T:
        times.append((n + 0.25) * T)
        n += CK_EVERY
    return times


def run(deck, folder, head, params, env, reference=False, note=print):
    """Run benches/<deck>.sp to its end in segments; returns (figures, bits, segment notes).

    head: the lines before the deck (models, options, temperature, the cells' .include lines);
    params: the .param lines that come last and win (signoff's, or the make target's);
    env: ngspice's environment (its SPICE_USERINIT_DIR holds the .spiceinit with the OSDI lines)."""
    ladder = REFERENCE if reference else LADDER
    start, checkpoint, level = 0.0, None, 0
    pieces, notes = [], []
    total = dict.fromkeys(costs.COUNTS, 0)
    marks = checkpoints()
    stops = redone = 0
    while True:
        if len(pieces) >= MAX_SEGMENTS:
            raise RunFailed(f"{MAX_SEGMENTS} segments did not reach the end (see {folder})")
        ahead = [t for t in marks if t > start + 1e-9]
        target = ahead[0] if ahead else None            # None: to the run's end
        where = folder / f"seg{len(pieces) + 1:02d}"
        lines = [f"* {deck}, segment {len(pieces) + 1}: written by benches/modseg.py"] + head
        lines.append(f'.include "{ROOT / "benches" / (deck + ".sp")}"')
        if checkpoint:
            lines.append(f'.include "{checkpoint}"')
        lines.append(f".param tck0={start!r} tseg={target!r}" if target else f".param tck0={start!r} tseg=1.0")
        if ladder[level]:
            reltol, trtol, tmax = ladder[level]
            lines += [f".option reltol={reltol} trtol={trtol}", f".param tmax={tmax}"]
        lines += params
        text, stopped = run_segment(where, lines, env)
        counts = last_counts(text, where / "seg.log")
        for key in total:
            total[key] += counts[key]
        ends = re.findall(r"(?m)^seg_end_abs\s*=\s*(\S+)\s*$", text)
        if len(ends) != 1:
            raise RunFailed(f"the segment printed no seg_end_abs (see {where / 'seg.log'})")
        end = float(ends[0])
        goal = target if target else TEND
        stopped = stopped or end < goal - 1e-9
        settings = "the deck's" if not ladder[level] else "reltol {}, trtol {}, {} limit".format(*ladder[level])
        notes.append(f"segment {len(pieces) + 1}: {start * 1e6:.3f}-{end * 1e6:.3f} us, level {level} ({settings}), "
                     f"{'stopped' if stopped else 'ran'}, {counts['iterations']} iterations")
        note(notes[-1])
        if stopped:
            # nothing of a stopped segment is kept: the same stretch again, a level higher
            stops += 1
            level += 1
            if level >= len(ladder):
                raise RunFailed(f"the transient stopped at every level from {start:g} s (see {folder})")
            pieces.append((start, start, {}))
            continue
        data = read_data(where / "seg.txt")
        wrong = check_segment(pieces, data, start, INPUT_FS[deck])
        if wrong and level + 1 < len(ladder):
            # a cycle whose x1 step does not follow its bit: the same stretch again a level up
            notes.append(f"segment {len(pieces) + 1}: wrong cycles {', '.join(map(str, wrong))}: "
                         "run again a level up")
            note(notes[-1])
            level += 1
            redone += 1
            pieces.append((start, start, {}))
            continue
        if not target:
            pieces.append((start, float("inf"), data))
            break
        pieces.append((start, end, data))
        checkpoint = (where / "ck.ic").resolve()
        if not checkpoint.exists():
            raise RunFailed(f"the segment wrote no checkpoint at {end:g} s (see {where})")
        start, level = end, 0
    joined = join(pieces)
    cycles = TEND / T
    figures = {"iter_per_cycle": total["iterations"] / cycles, "points_per_cycle": total["accepted"] / cycles,
               "rejected_per_cycle": total["rejected"] / cycles}
    figures["cycles"] = TEND / T
    figures["segments"] = len(pieces)
    figures["restarts"] = stops
    figures["redone_segments"] = redone
    measured, bits = MEASURES[deck](joined)
    figures.update(measured)
    return figures, bits, notes


def check_segment(pieces, data, start, u_fs):
    """The wrong cycles (wrong_cycles) among those that end inside the segment just run, which
    starts at `start` with `data`, on the run joined so far (the cycle that holds the segment's
    start is judged here: its step ends in this segment)."""
    joined = join(pieces + [(start, float("inf"), data)], partial=True)
    last = int((joined["time"][-1] + 2e-9) / T) - 9      # the last cycle whose end lies in the data
    if last < 1:
        return []
    bits = [0] + read_bits(joined, 1, last)             # D = 0 until the first strobe (review C2)
    x1 = x1_ends(joined, last)
    return [k for k in wrong_cycles(bits, x1, u_fs) if (9 + k) * T > start]


def join(pieces, partial=False):
    """The segments' vectors end to end in absolute time: each from its start up to the next's
    (the run so far where partial, else to the run's end)."""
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
    if not joined or (not partial and joined["time"][-1] < TEND - 1e-9):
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


def read_bits(data, first, last):
    """BS read just before CLK's fall at the end of each cycle first..last after release (1 = +FS)."""
    half = vector(data, "vdd")[0] / 2
    return [1 if at(data, "bs", (9 + k) * T - 2e-9) > half else 0 for k in range(first, last + 1)]


def x1_ends(data, last):
    """x1 = OTA1's OUTP - OUTN at the end of each cycle 0..last after release (5 ns before CLK's
    fall, in phase 1, where OTA1's output holds; cycle 0 ends at the release itself)."""
    p, n = vector(data, "xdut.x1p"), vector(data, "xdut.x1n")
    series = dict(data, x1d=[a - b for a, b in zip(p, n)])
    return [at(series, "x1d", (9 + k) * T - 5e-9) for k in range(0, last + 1)]


def corrected_mean(bits, x1_start, x1_end):
    """The state-corrected mean input, FS (review D1, D2; architecture, the offset reading).

    bits: the decisions (0/1) that drive x1's updates over the window, in order; x1_start, x1_end:
    x1 (V, differential) before the first and after the last of those updates. Each update of the
    delaying first integrator is x1 <- x1 + A1 (u - y), so sum(y) = n u - (x1_end - x1_start) / A1
    and u = mean(y) + (x1_end - x1_start) / (A1 n) exactly, whatever the state at the window's ends.
    Alignment (ip/ctrl.spice): the decision of strobe k (P1 after CLK's rise in cycle k, on BS at
    cycle k's end) selects the DAC on P2D in phase 2 of cycle k + 1, so x1's updates over cycles
    33-288 are driven by the bits of cycles 32-287, and x1 is read at the ends of cycles 32 and 288."""
    n = len(bits)
    return (2 * sum(bits) - n) / n + (x1_end - x1_start) / (A1 * n)


def wrong_cycles(bits, x1, u_fs):
    """Cycles whose x1 step does not follow the bit that drives it (review D9).

    bits[k] is cycle k's decision for k = 1..len(bits) - 1 (bits[0]: the D held through reset, 0),
    x1[k] x1 at cycle k's end (k = 0 at the release); the step of cycle k, x1[k] - x1[k-1], is
    A1 (u - y[k-1]) for the input u (FS) and the previous decision y = +-1. A step more than
    STEP_TOL off that is a wrong cycle: a DAC that took the other reference (250 mV off at 0.25 FS)
    or a half-set latch (about half of it). Returns the list of wrong cycles."""
    wrong = []
    for k in range(1, len(x1)):
        expected = A1 * (u_fs - (1 if bits[k - 1] else -1))
        if abs(x1[k] - x1[k - 1] - expected) > STEP_TOL:
            wrong.append(k)
    return wrong


def bitstream(data):
    """BS read just before CLK's fall at the end of each cycle 33..288 after release, coded +1/-1."""
    bits = read_bits(data, 33, 288)
    ones = sum(bits)
    return {"ones": ones, "mean": (2 * ones - 256) / 256}, bits


def exact(data, u_fs):
    """The corrected mean over the window and the wrong-cycle count of a run whose input is u_fs;
    also x1 at the end of each cycle 0..NCYC (x1_ends)."""
    all_bits = [0] + read_bits(data, 1, NCYC)          # D = 0 until the first strobe (review C2)
    x1 = x1_ends(data, NCYC)
    figures = {"mean_exact": corrected_mean(all_bits[32:288], x1[32], x1[288])}
    wrong = wrong_cycles(all_bits, x1, u_fs)
    figures["wrong_cycles"] = len(wrong)
    figures["first_wrong_cycle"] = wrong[0] if wrong else 0
    return figures, x1


def measure_mod_dc(data):
    figures, bits = bitstream(data)
    corrected, x1 = exact(data, U_MOD_DC)
    figures.update(corrected)
    # the modulator's DC gain error at 0.25 FS from the corrected mean (its offset included)
    figures["gain_err_pct"] = (figures["mean_exact"] / U_MOD_DC - 1) * 100
    supplies = [("vdd", "vdd#branch"), ("vrefp", "vrefp#branch"), ("vcmi", "vcmi#branch"), ("vocm", "vocm#branch")]
    power = [-sum(vector(data, v)[i] * vector(data, b)[i] for v, b in supplies) for i in range(len(data["time"]))]
    figures["p_uw"] = average(data, power, T0, T1) * 1e6
    cm2 = [(p + n) / 2 for p, n in zip(vector(data, "xdut.xi2.gp"), vector(data, "xdut.xi2.gn"))]
    x2 = [p - n for p, n in zip(vector(data, "xdut.x2p"), vector(data, "xdut.x2n"))]
    series = dict(data, cm2=cm2, x2d=x2)
    # the state at release (9 T, the CLK fall that releases RSTN), where the model starts (review R6),
    # and x1 at the ends of cycles 32 (T0 - 5 ns) and 288 (T1 - 5 ns)
    figures["x1_0"] = x1[0]
    figures["x2_0"] = at(series, "x2d", 9 * T - 5e-9)
    figures["x1_32"] = x1[32]
    figures["x1_288"] = x1[288]
    figures["ota2_icm_err_mv"] = (at(series, "cm2", T1 - 5e-9) - 0.2) * 1e3
    return figures, bits


def measure_testmode(data):
    figures, bits = bitstream(data)
    figures.update(exact(data, 0.0)[0])
    # the input-referred offset that test mode reads: the corrected mean in volts (FS = 0.5 V)
    figures["vos_uv"] = figures["mean_exact"] * FS_V * 1e6
    when = T1 - 2e-9        # 2 ns before the CLK fall that ends phase 1 of cycle 288
    vtst = at(data, "vtst", when)
    figures["tm_ap_mv"] = (at(data, "xdut.ap", when) - vtst) * 1e3
    figures["tm_an_mv"] = (at(data, "xdut.an", when) - vtst) * 1e3
    figures["tm_vtst_mv"] = max(abs(figures["tm_ap_mv"]), abs(figures["tm_an_mv"]))
    return figures, bits


MEASURES = {"mod_dc": measure_mod_dc, "testmode": measure_testmode}
INPUT_FS = {"mod_dc": U_MOD_DC, "testmode": 0.0}    # the input each deck converts, FS
