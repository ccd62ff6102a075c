# The bias start-up fault would have missed once the bias cell was drawn (issue 14)

**Seen.** Read before the sign-off run of 816818b: `tests/faults/bias_startup_removed.patch`
deleted XMS1 (the start-up device) from `ip/bias.spice` only. With bias a drawn cell, every row
simulates `build/extracted/bias.merged.spice`, which the patch did not touch, so the planted fault
would have left `bias_start_hold` met and the faults check would have failed (a fault that is not
caught).

**Cause.** A fault planted in a schematic stops reaching the simulation when the cell becomes
drawn: the extraction comes from the layout script, not from `ip/`.

**Fix.** The patch removes XMS1 from both `ip/bias.spice` and the bias row plan of
`layout/cmpbias.py` (the layout and the schematic stay consistent, so the merge of the extraction
still matches device for device), and its `[[fault]]` in `signoff/tetdrift.toml` has
`build = "make layout"`, which draws, extracts and merges the patched copy. A scratch copy of the
tree with the patch and `make layout` read `ib1_hold_ua` 5.9e-5 uA at ss_cold (`signoff sim
signoff/tetdrift.toml bias_start --corner ss_cold`: row missed, as it must be); the sign-off runs of
816818b and e05aab6 caught 6 of 6 faults. The other three circuit faults patch cells simulated from
their schematics (clkgen, ctrl) or integ1, which no layout replaces.
