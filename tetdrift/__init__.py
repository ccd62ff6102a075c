"""tetdrift's drift tool: a production test's offset reading plus a field log of supply and
temperature, through the stress table (aging/stress_table.csv), into the offset at each log entry
and at ten years. `make drift LOG=field.csv` or `python3 -m tetdrift field.csv`.

Each entry's supply and temperature hold until the next entry's time, so the last entry closes the
log: its interval is zero and its conditions never count (a log of one entry is ten years of
constant stress). A missing temperature is filled with the highest of the worst grid point's and
the neighbouring entries' temperatures, and flagged. The rules: `python3 -m tetdrift --help`."""
