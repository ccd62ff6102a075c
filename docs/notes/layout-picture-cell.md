# layout/draw.py: the picture showed another cell than the one asked for

**Seen.** `klayout -zz -r layout/switches.py -rd cell=png -rd out=docs/layout-switches.png` (issue 14,
the switches' first picture) wrote a white image with one tap strip across it, where sw1 and sw2
were asked for.

**Cause.** `picture()` writes the layout to a GDS file, loads that file into a layout view and
selected the cell by `view.cell_index()`, the index in the layout the script built. The file read
back numbers its cells in its own order; for layout/integ1.py's group the two orders happened to
agree, for layout/switches.py's they did not, and the view showed a tap PCell's variant.

**Fix.** `picture()` takes the cell of the same name in the layout it loaded. The picture of
layout/integ1.py (`-rd cell=png`) is byte for byte the committed `docs/layout-integ1.png`
(compared with `cmp` in this session); the GDS of caps1, cmfb1 and ota1 do not pass through
`picture()`.
