"""Figures of the dac_order bench (review R7), from the waveforms its deck wrote.

Reads dac_order.txt in $SIGNOFF_DIR (or the folder given as the first argument): columns time,
VDD, P2D, Q, DP, DN, the four summing nodes, CLK, BS, P2, RSTB and STB. Prints d_lag_ns,
sel_idle_v, top_min_v, top_max_v, bs_delay_ns, bs_release_ns and release_errors.
Exits non-zero when the file is missing, malformed or holds no P2D fall with a D edge after it.
"""
import os
import sys


def crossings(times, values, level):
    """Times where values crosses level, each with its direction (+1 rising, -1 falling)."""
    found = []
    for i in range(1, len(values)):
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0) != (b < 0):
            t = times[i - 1] + (times[i] - times[i - 1]) * (-a / (b - a) if b != a else 0)
            found.append((t, 1 if b > a else -1))
    return found


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "dac_order.txt")
    with open(path) as stream:
        header = stream.readline().split()
        rows = [[float(word) for word in line.split()] for line in stream if line.strip()]
    if len(header) != 15 or not rows or any(len(row) != 15 for row in rows):
        sys.exit(f"dac_order: {path} does not hold the fifteen columns the deck writes")
    time, vdd, p2d, q, dp, dn = ([row[i] for row in rows] for i in range(6))
    tops = [[row[i] for row in rows] for i in range(6, 10)]
    half = vdd[-1] / 2
    p2d_edges = crossings(time, p2d, half)
    d_edges = [t for t, _ in crossings(time, q, half)]
    lags = []
    for edge in d_edges:
        before = [(t, sense) for t, sense in p2d_edges if t <= edge]
        if before:
            # After a fall: the time since it. After a rise (D moved while P2D was high): that is
            # a violation, given as minus the time since the rise.
            t, sense = before[-1]
            lags.append(edge - t if sense < 0 else -(edge - t))
    if not lags:
        sys.exit("dac_order: no edge of D after an edge of P2D; the run shows nothing to judge")
    # The selects while P2D is low, leaving 2 ns after each of its edges for the gates' delay.
    p2d_edges = [t for t, _ in p2d_edges]
    idle = [max(dp[i], dn[i]) for i, t in enumerate(time)
            if p2d[i] < half and all(abs(t - e) > 2e-9 for e in p2d_edges)]
    print(f"d_lag_ns = {min(lags) * 1e9:.3f}")
    print(f"d_edges = {len(lags)}")
    print(f"sel_idle_v = {max(idle):.4f}")
    print(f"top_min_v = {min(min(v) for v in tops):.4f}")
    print(f"top_max_v = {max(max(v) for v in tops):.4f}")
    # BS: each edge of the conversion against the CLK rise before it (the pin table allows 40 ns).
    # The conversion's edges start at the first strobe after release (CLK's rise at 9.5 T, see
    # tetdrift_tb.inc). An edge at release itself, where the SR latch takes the decision held
    # since the last strobe, is not a conversion edge: its time after release is printed apart.
    clk, bs = [row[10] for row in rows], [row[11] for row in rows]
    release, first_strobe = 9 / 512e3, 9.5 / 512e3
    clk_rises = [t for t, sense in crossings(time, clk, half) if sense > 0]
    bs_edges = [t for t, _ in crossings(time, bs, half)]
    delays = [edge - max(t for t in clk_rises if t <= edge) for edge in bs_edges if edge > first_strobe]
    if not delays:
        sys.exit("dac_order: BS has no edge after the first strobe; the run shows nothing to judge")
    print(f"bs_delay_ns = {max(delays) * 1e9:.3f}")
    at_release = [edge - release for edge in bs_edges if release <= edge <= first_strobe]
    print(f"bs_release_ns = {at_release[0] * 1e9 if at_release else -1:.3f}")
    # Review C2: reset is released only in phase 2, no strobe while it holds, Q = 0 until the first
    # real strobe. RSTB's rises must fall where P2 is high; STB must not rise while RSTB is low.
    p2, rstb, stb = ([row[i] for row in rows] for i in (12, 13, 14))
    rstb_rises = [t for t, sense in crossings(time, rstb, half) if sense > 0]
    stb_rises = [t for t, sense in crossings(time, stb, half) if sense > 0]
    if len(rstb_rises) != 1 or not stb_rises:
        sys.exit(f"dac_order: expected one rise of RSTB and strobes after it, found {len(rstb_rises)} "
                 f"and {len(stb_rises)}; the run shows nothing to judge")
    released = rstb_rises[0]
    errors = 0
    i = min(range(len(time)), key=lambda k: abs(time[k] - released))
    errors += p2[i] < half
    errors += sum(1 for t in stb_rises if t < released)
    first = min(t for t in stb_rises if t > released)
    errors += sum(1 for t in d_edges if released <= t < first)
    print(f"release_ns = {(released - release) * 1e9:.3f}")
    print(f"release_errors = {errors}")


if __name__ == "__main__":
    main()
