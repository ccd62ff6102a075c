"""A chip's field log: its supply and temperature over time, and its offset readings.

The log is a CSV file. Lines that start with '#' and blank lines are comments. The first other
line names the columns: time_h, vdd_v, temp_c and, optionally, offset_uv, in any order. Each
entry's supply and temperature hold from its time until the next entry's. time_h is hours since
the production test, and the first entry carries the production test's offset reading (offset_uv,
uV): the reading the tester takes through the decimator in test mode. Later offset readings are
optional.

The rules of the architecture (review R9), entry by entry:
  - a missing or backward time, or a field that is not a number, is an error naming the line;
  - a missing supply or temperature is filled from the stress table's worst grid point (the one
    with the largest rate difference between the two input devices, so that the fill maximises
    the offset drift, review R8) and flagged;
  - supply below 0.5 V, temperature below or supply and temperature above the grid: see table.py.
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
        for column, fill in (("vdd_v", table.worst["vdd_v"]), ("temp_c", table.worst["temp_c"])):
            if row[column] == "":
                values[column] = fill
                flags.append("%s missing: filled with the worst grid point's %g" % (column, fill))
            else:
                values[column] = number(row[column], path, no, column)
        reading = row.get("offset_uv", "")
        reading = None if reading == "" else number(reading, path, no, "offset_uv")
        entries.append(Entry(no, time_h, values["vdd_v"], values["temp_c"], reading, flags))
    if columns is None:
        raise LogError("%s: no column line" % path)
    if not entries:
        raise LogError("%s: no entries" % path)
    if entries[0].reading_uv is None:
        raise LogError("%s, line %d: the first entry carries no offset reading (offset_uv): the "
                       "production test's reading is where the estimate starts" % (path, entries[0].line))
    return entries
