# mod_dc: a differential measure that ngspice's control language does not know

Seen: the first mod_dc run at tt that ran all 297 cycles (bitstream mean 0.25, 198 uW; lead's
run with signoff's integration settings) was voided by signoff: "Error: no such vector as
v(xdut.x1p,xdut.x1n)".
Cause: `meas ... find v(a,b)` works in a netlist .meas line, not in a .control block, where
v(a,b) is no vector.
Fix: the deck forms the difference first (`let x1d = v(xdut.x1p) - v(xdut.x1n)`) and measures x1d.
