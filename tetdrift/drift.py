"""Offset drift over a field log by equivalent stress time (the method of indirect reliability
estimation: a table of degradation rates indexed by stress voltage and temperature).

Each input device d of OTA1 shifts as dVth_d = K_d t^n at constant stress (n = 0.16). Under a
stress that changes, the shift reached so far, S_d, is carried into the next interval as the time
that the new stress would have needed to reach it, the equivalent stress time
    t_eq = (S_d / K_d)^(1/n),  and after the interval  S_d = K_d (t_eq + dt)^n.
Carried so, the shift is S_d = W_d^n with W_d = sum(K_d^(1/n) dt) over the intervals so far: a
hot interval then a cool one reach the same shift at the end as the other order (the power law
with one exponent), while the shifts between them differ. K = 0 (supply below 0.5 V) leaves S_d as
it is: no stress, no recovery.

The input-referred offset drift is dVos = g (S_inp - S_inn), g the table's referral (dvos_10y_mv
over the K difference at ten years, from the transistor runs of the table). The printed estimate
is Vos0 + dVos under the table's sign convention (its '# dvos:' line: the INP-side device
degrades 1.1 times faster); since one reading cannot tell which device of a given chip is the
faster one, the bound abs(Vos0) + abs(dVos) is printed beside it (review R8). Where the log holds
offset readings after the first, the drift's sign and scale are fitted to them, Vos(t) = Vos0 +
a dVos(t) by least squares, and the fitted estimate is printed as such.

The last entry's rule: an entry's supply and temperature hold from its time until the next
entry's, so the last entry's interval is zero and its conditions never count, neither at its own
time nor in the ten years (the profile repeated runs from the first entry's time to the last's).
The last entry closes the log; a log of one entry is ten years of constant stress at its
conditions.
"""
from .table import DEVICES, TEN_YEARS_S


class Point:
    """The state after an entry's interval: per-device shifts (mV), the drift and the estimates (uV)."""

    def __init__(self, entry, time_s, shifts, dvos_uv, vos0_uv, flags):
        self.entry, self.time_s, self.shifts, self.dvos_uv = entry, time_s, dict(shifts), dvos_uv + 0.0
        self.estimate_uv = vos0_uv + dvos_uv
        self.bound_uv = abs(vos0_uv) + abs(dvos_uv)
        self.flags = flags


def work(k, n, dt_s):
    """An interval's share of W = sum(K^(1/n) dt): S = W^n. Carrying the shift S = K t_eq^n by
    equivalent time adds exactly this at each interval (K (t_eq + dt)^n = (W + K^(1/n) dt)^n), so
    both the log's entries and the ten years of a repeated profile are sums of it (the latter
    period by period, not interval by interval)."""
    return k ** (1 / n) * dt_s if k > 0 else 0.0


def intervals(entries):
    """(entry, dt_s) for each entry: its conditions hold until the next entry's time, so the last
    entry's dt is zero and its conditions never count."""
    out = []
    for i, e in enumerate(entries):
        nxt = entries[i + 1].time_s if i + 1 < len(entries) else e.time_s
        out.append((e, nxt - e.time_s))
    return out


def rates(table, entry):
    ks, flags = {}, list(entry.flags)
    for d in DEVICES:
        k, f = table.rate(d, entry.vdd_v, entry.temp_c)
        ks[d] = k
        flags += [x for x in f if x not in flags]
    return ks, flags


def run(table, entries):
    """Points at each entry (the state at the entry's time, before its own interval) and at ten
    years after the first entry (the logged profile repeated; a log of one instant is constant
    stress). Returns (points, ten_year_point, periods: how many times the profile was used)."""
    vos0 = entries[0].reading_uv
    t0 = entries[0].time_s
    shifts = {d: 0.0 for d in DEVICES}
    points = []
    spans = intervals(entries)
    cache = [rates(table, e) for e, _ in spans]

    def dvos(sh):
        return table.gain * (sh["inp"] - sh["inn"]) * 1e3

    w = {d: 0.0 for d in DEVICES}
    for (e, dt), (ks, flags) in zip(spans, cache):
        points.append(Point(e, e.time_s - t0, shifts, dvos(shifts), vos0, flags))
        for d in DEVICES:
            w[d] += work(ks[d], table.n, dt)
            shifts[d] = w[d] ** table.n
    # ten years: repeat the logged profile from the first entry's time on
    period = entries[-1].time_s - t0
    # the profile's flags: those of the entries whose conditions count, the ones with an interval
    # (so never the last entry's), or the first entry's where the log is one instant
    counted = cache[:1] if period <= 0 else [c for (_, dt), c in zip(spans, cache) if dt > 0]
    all_flags = []
    for _, flags in counted:
        all_flags += [x for x in flags if x not in all_flags]
    w = {d: 0.0 for d in DEVICES}
    if period <= 0:                                   # one instant logged: constant stress
        ks, _ = cache[0]
        for d in DEVICES:
            w[d] = work(ks[d], table.n, TEN_YEARS_S)
        repeats = 1
    else:
        repeats = int(TEN_YEARS_S // period)
        for d in DEVICES:
            w[d] = repeats * sum(work(ks[d], table.n, dt) for (_, dt), (ks, _) in zip(spans, cache))
        left = TEN_YEARS_S - repeats * period
        for (_, dt), (ks, _) in zip(spans, cache):
            dt = min(dt, left)
            for d in DEVICES:
                w[d] += work(ks[d], table.n, dt)
            left -= dt
        repeats += 1 if TEN_YEARS_S > repeats * period else 0
    shifts = {d: w[d] ** table.n for d in DEVICES}
    ten = Point(None, TEN_YEARS_S, shifts, dvos(shifts), vos0, all_flags)
    return points, ten, repeats


def fit(points):
    """Least-squares scale a of Vos(t) = Vos0 + a dVos(t) to the readings after the first.
    Returns (a, number of readings used), or (None, n) where no reading or no drift allows it."""
    vos0 = points[0].entry.reading_uv
    pairs = [(p.dvos_uv, p.entry.reading_uv - vos0) for p in points[1:] if p.entry.reading_uv is not None]
    den = sum(x * x for x, _ in pairs)
    if not pairs or den == 0:
        return None, len(pairs)
    return sum(x * y for x, y in pairs) / den, len(pairs)
