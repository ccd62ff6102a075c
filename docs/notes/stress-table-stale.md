# The stress table left behind OTA1's current change (issue 13)

**Seen.** The CI run of commit e48052f (`bash .ci/run` in a fresh clone, 2026-12-25) ended SIGNOFF
FAIL on two rows only: `aging_anchor_inn` read 51.13 mV (limit 49.75-50.25) and `aging_anchor_inp`
56.24 mV (54.725-55.275), at tt, 1.32 V, 125 C. Every other failing row was on `signoff/pending`.

**Cause.** e48052f raised every current of OTA1 1.06 times (docs/notes/ota1-settling-slew.md) but
did not make `aging/stress_table.csv` again. The aging bench (`benches/aging.py`) normalises the
element at the table header's Vsg_ref, 0.4173 V, found by `aging/stress_table.py` on the earlier
OTA1; the new OTA1's input devices sit at 0.4201 V in the same operating point, and the element's
rate goes as (Vsg / Vsg_ref)^m with m = 3.5, so the shifts read 2.3 % high. No run of the aging
bench was made between the OTA change and the commit.

**Fix.** `make stress-table` on the new OTA1 (tree of 816818b: 319 s wall, 576 s of ngspice CPU):
Vsg_ref 0.420128 V; `signoff sim signoff/tetdrift.toml aging --corner tt` then reads 49.996 and
54.995 mV, stress_table_check 1.024. The README's `make drift` example was run again on the new
table (+3,218 uV at ten years, +3,227 before). A change to OTA1's bias or pair is followed by
`make stress-table`; the anchor rows are what catch a stale table.
