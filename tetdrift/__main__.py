"""make drift LOG=field.csv: the offset at each log entry and at ten years (see drift.py)."""
import argparse
import sys

from .drift import fit, run
from .fieldlog import LogError, read
from .table import StressTable, TableError, TEN_YEARS_S


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m tetdrift", description=__doc__)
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
