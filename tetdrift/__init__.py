"""tetdrift's drift tool: a production test's offset reading plus a field log of supply and
temperature, through the stress table (aging/stress_table.csv), into the offset at each log entry
and at ten years. `make drift LOG=field.csv` or `python3 -m tetdrift field.csv`."""
