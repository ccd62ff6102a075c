"""make drift LOG=field.csv: the offset at each log entry and at ten years (see drift.py).

Rules of the log (tetdrift/fieldlog.py, tetdrift/table.py):
  - each entry's supply and temperature hold from its time until the next entry's time, so the
    last entry's interval is zero and its conditions never count, at its own time or in the ten
    years (the logged profile repeated, from the first entry's time to the last's): the last
    entry closes the log. A log of one entry is ten years of constant stress at its conditions;
  - a missing supply is filled with the stress table's worst grid point's, and flagged;
  - a missing temperature is filled with the highest of the worst grid point's (125 C in the
    committed table) and the temperatures of the nearest entry before and the nearest entry
    after it that log one, and flagged;
  - supply below 0.5 V is no stress (and no recovery); temperature below the grid (0 C) counts as
    0 C; supply or temperature outside the grid is extrapolated with the element's law, flagged;
  - a missing or backward time, or a field that is not a number, is an error naming the line
    (exit 2).
"""
import argparse
import sys

from .drift import fit, run
from .fieldlog import LogError, read
from .table import StressTable, TableError, TEN_YEARS_S


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m tetdrift", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("log", help="the field log (CSV: time_h, vdd_v, temp_c, offset_uv)")
    p.add_argument("--table", default="aging/stress_table.csv", help="the stress table (default: %(default)s)")
    a = p.parse_args(argv)
    try:
        table = StressTable(a.table)
        entries = read(a.log, table)
    except (TableError, LogError) as e:
        print("error: %s" % e, file=sys.stderr)
        return 2
    points, ten, periods = run(table, entries)
    scale, nread = fit(points)
    out = sys.stdout
    out.write("tetdrift drift: log %s, table %s (corner %s, exponent %g, referral g = %.4f, %.4f to %.4f over the grid)\n"
              % (a.log, a.table, table.header["corner"], table.n, table.gain, *table.gain_range))
    out.write("sign convention: %s\n" % table.header["dvos"])
    out.write("production test offset (line %d): %+.1f uV\n" % (entries[0].line, entries[0].reading_uv))
    out.write("%5s %12s %7s %7s %11s %12s %10s %11s  %s\n"
              % ("line", "time_h", "vdd_v", "temp_c", "dvos_uv", "estimate_uv", "bound_uv", "reading_uv", "flags"))
    for pt in points:
        e = pt.entry
        reading = "" if e.reading_uv is None else "%+.1f" % e.reading_uv
        out.write("%5d %12g %7g %7g %+11.2f %+12.2f %10.2f %11s  %s\n"
                  % (e.line, e.time_h, e.vdd_v, e.temp_c, pt.dvos_uv, pt.estimate_uv, pt.bound_uv, reading,
                     "; ".join(pt.flags)))
    period_h = (entries[-1].time_s - entries[0].time_s) / 3600.0
    how = ("constant stress at the one logged instant" if period_h <= 0 else
           "the logged profile of %g h repeated, %d periods begun" % (period_h, periods))
    out.write("at ten years (%s): dvos %+.2f uV, estimate %+.2f uV, bound %.2f uV\n"
              % (how, ten.dvos_uv, ten.estimate_uv, ten.bound_uv))
    if ten.flags:
        out.write("flags over the profile: %s\n" % "; ".join(ten.flags))
    if scale is None:
        out.write("fit: %s, so the estimate keeps the table's sign convention and the bound stands\n"
                  % ("no offset reading after the first" if nread == 0 else "no drift at the later readings"))
    else:
        out.write("fit to %d later reading%s: drift scale a = %+.3f (the readings' sign and scale of the drift); "
                  "fitted estimate at ten years %+.2f uV\n"
                  % (nread, "" if nread == 1 else "s", scale, entries[0].reading_uv + scale * ten.dvos_uv))
    return 0


if __name__ == "__main__":
    sys.exit(main())
