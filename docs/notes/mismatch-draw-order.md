# The extracted ota1's mismatch samples followed Magic's device order (issue 13)

**Seen.** After the IB diode's fingers changed from 10 um to 9.43 um (issue 13,
docs/notes/ota1-settling-slew.md), `signoff sim signoff/tetdrift.toml integ1_offset --corner tt`
on the extracted cells read a sigma of 314 uV over its 20 mismatch samples, against 224 uV in the
sign-off run of 856480b. On the schematic the same change read 227 against 228 uV: the current
change moves the offset by nothing like that.

**Cause.** signoff's fixed-seed mismatch samples are drawn device by device in the netlist's
order. `scripts/merge_fingers.py` wrote the merged devices in the order Magic extracted their
first fingers, and the redrawn row changed that order (XMB, XM3, XM10, XMT, ... before; XMQ1,
..., XMB eleventh after), so each device took another device's draws: a different set of 20
chips, not a different design. Over 20 samples the sigma of such sets spreads this far because a
few devices (the pair, the sinks) carry most of the offset.

**Fix.** merge_fingers.py writes the merged devices in the schematic's order (ip/ota1.spice's),
so the draws no longer move with the layout (tests/test_merge_fingers.py,
test_devices_written_in_the_schematic_order). With it the extracted cells read 169 uV at tt
(`signoff sim`, this session). The schematic, with OTA1's devices in the same order, reads 227 uV:
why its draws differ from the extracted cell's was not traced (signoff's drawing is not the
project's to read). The figure of the sign-off run is the one the README gives; the row's limit
is 800 uV.
