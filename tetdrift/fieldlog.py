"""A chip's field log: its supply and temperature over time, and its offset readings.

The log is a CSV file. Lines that start with '#' and blank lines are comments. The first other
line names the columns: time_h, vdd_v, temp_c and, optionally, offset_uv, in any order. Each
entry's supply and temperature hold from its time until the next entry's. time_h is hours since
the production test, and the first entry carries the production test's offset reading (offset_uv,
uV): the reading the tester takes through the decimator in test mode. Later offset readings are
optional.

The rules of the architecture (review R9), entry by entry:
  - a missing or backward time, or a field that is not a number, is an error naming the line;
  - a missing supply is filled from the stress table's worst grid point (the one with the largest
    rate difference between the two input devices, so that the fill maximises the offset drift,
    review R8) and flagged;
  - a missing temperature is filled with the highest of the worst grid point's temperature (125 C
    in the committed table) and the temperatures of the neighbouring entries that log one (the
    nearest before it and the nearest after it), and flagged: a chip logged hotter than that on
    either side of the gap is taken as hot as its hotter neighbour (review D6); the rate grows
    with temperature, so the highest is the worst;
  - supply below 0.5 V, temperature below or supply and temperature above the grid: see table.py.
Each entry's conditions hold until the next entry's time, so the last entry only closes the log:
its interval is zero and its supply and temperature never count, at its own time or in the
ten-year repeat of the profile (drift.py). Log a last entry at the time the last conditions end.
A log of one entry is the exception: its conditions are ten years of constant stress.
"""
import csv
import math

REQUIRED = ("time_h", "vdd_v", "temp_c")
OPTIONAL = ("offset_uv",)


class LogError(Exception):
    """The log cannot be used; the message names the file and the line."""


class Entry:
    def __init__(self, line, time_h, vdd_v, temp_c, reading_uv, flags):
        self.line, self.time_h, self.vdd_v, self.temp_c = line, time_h, vdd_v, temp_c
        self.reading_uv, self.flags = reading_uv, flags

    @property
    def time_s(self):
        return self.time_h * 3600.0


def number(text, path, no, column):
    try:
        x = float(text)
    except ValueError:
        raise LogError("%s, line %d: %s '%s' is not a number" % (path, no, column, text))
    if math.isnan(x) or math.isinf(x):
        raise LogError("%s, line %d: %s '%s' is not a finite number" % (path, no, column, text))
    return x


def fill_temperatures(entries, grid_worst_c):
    """Fill each missing temperature with the highest of the worst grid point's temperature and
    the logged temperatures of the nearest entry before and the nearest entry after it that have
    one (either may not exist), and flag it with the values it was taken from."""
    before, last = [], None                   # before[i]: the nearest logged entry before entry i
    for e in entries:
        before.append(last)
        if e.temp_c is not None:
            last = e
    after, nxt = [None] * len(entries), None  # after[i]: the nearest logged entry after entry i
    for i in range(len(entries) - 1, -1, -1):
        after[i] = nxt
        if entries[i].temp_c is not None:
            nxt = entries[i]
    for i, e in enumerate(entries):
        if e.temp_c is not None:
            continue
        neighbours = [n for n in (before[i], after[i]) if n is not None]
        e.temp_c = max([grid_worst_c] + [n.temp_c for n in neighbours])
        words = ", ".join("line %d's %g" % (n.line, n.temp_c) for n in neighbours) or "none logged"
        e.flags.append("temp_c missing: filled with %g, the highest of the worst grid point's %g and "
                       "the neighbouring entries' (%s)" % (e.temp_c, grid_worst_c, words))


def read(path, table):
    """The log's entries, in order; every data line becomes one entry or an error."""
    try:
        with open(path, newline="") as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise LogError("%s: cannot read the log: %s" % (path, e.strerror))
    except UnicodeDecodeError:
        raise LogError("%s: not a text file" % path)
    columns = None
    entries = []
    for no, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            fields = [x.strip() for x in next(csv.reader([line]))]
        except csv.Error as e:
            raise LogError("%s, line %d: %s" % (path, no, e))
        if columns is None:
            columns = fields
            unknown = [c for c in columns if c not in REQUIRED + OPTIONAL]
            lacking = [c for c in REQUIRED if c not in columns]
            if unknown or lacking or len(set(columns)) != len(columns):
                raise LogError("%s, line %d: the column line must name time_h, vdd_v, temp_c and "
                               "optionally offset_uv, each once (read: %s)" % (path, no, ",".join(columns)))
            continue
        if len(fields) != len(columns):
            raise LogError("%s, line %d: %d fields, the column line has %d" % (path, no, len(fields), len(columns)))
        row = dict(zip(columns, fields))
        flags = []
        if row["time_h"] == "":
            raise LogError("%s, line %d: time_h is missing" % (path, no))
        time_h = number(row["time_h"], path, no, "time_h")
        if entries and time_h < entries[-1].time_h:
            raise LogError("%s, line %d: time_h %g is before the previous entry's %g (line %d)"
                           % (path, no, time_h, entries[-1].time_h, entries[-1].line))
        if not entries and time_h < 0:
            raise LogError("%s, line %d: time_h %g is before the production test (0)" % (path, no, time_h))
        values = {}
        if row["vdd_v"] == "":
            values["vdd_v"] = table.worst["vdd_v"]
            flags.append("vdd_v missing: filled with the worst grid point's %g" % values["vdd_v"])
        else:
            values["vdd_v"] = number(row["vdd_v"], path, no, "vdd_v")
        # a missing temperature is filled once the entries after it are read (fill_temperatures)
        values["temp_c"] = None if row["temp_c"] == "" else number(row["temp_c"], path, no, "temp_c")
        reading = row.get("offset_uv", "")
        reading = None if reading == "" else number(reading, path, no, "offset_uv")
        entries.append(Entry(no, time_h, values["vdd_v"], values["temp_c"], reading, flags))
    if columns is None:
        raise LogError("%s: no column line" % path)
    if not entries:
        raise LogError("%s: no entries" % path)
    fill_temperatures(entries, table.worst["temp_c"])
    if entries[0].reading_uv is None:
        raise LogError("%s, line %d: the first entry carries no offset reading (offset_uv): the "
                       "production test's reading is where the estimate starts" % (path, entries[0].line))
    return entries
