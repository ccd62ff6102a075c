# Whole-modulator transients: cost, and 'Timestep too small' at clock edges

Seen (lead's runs, 17 cycles of cm_release at tt, five runs side by side): gear at reltol 1e-4
with a 20-100 ns step limit took 8-10 s a cycle, so one 297-cycle mod_dc run would take 40-50
minutes and the ten full-modulator runs of a sign-off about 450 CPU-minutes, against the 200 of
review R13. Faster settings then stopped on 'Timestep too small' (reported at node xdut.tmib, the
test-mode mux's gate line, which is static): gear at reltol 1e-3 to 2e-4, trapezoidal integration
(which also rang by +-6 mV on the clock lines from step to step), and gear at reltol 1e-4 with a
loose truncation-error tolerance and a 200 ns step limit, which stopped in every whole-modulator
deck after 4 to 40 cycles.
Cause: each stop fell exactly on a breakpoint of the CLK source (4.5 T, 13.5 T, 15.5 T, 39 T ...)
reached by a long step; the next, much shorter step never converged. Three changes tried on the
dac_order deck at tt that stopped at 15.5 T: gear order 1 and signoff's default truncation
tolerance with the 200 ns limit both stopped too; a 100 ns or 50 ns limit ran. (A change of the
switches' finger counts seemed to help once, then the same stop came back: it was not the cause.)
Then the 50 ns limit stopped too, in longer runs (mod_dc at all three corners after 12 to 209
cycles, testmode after 12 to 233), and the stops moved to P1's rise, about 10 ns after CLK's.
Narrower test-mode mux switches (4 or 8 um instead of 16) did not remove them either (one stop
in six short runs each). Four option sets were then run on cm_release and dac_order at the three
corners (six runs each): signoff's defaults with a 20 ns limit and the settings above with gmin
raised to 1e-10 ran all six; a looser abstol/vntol or itl4 = 100 stopped in two or three.
Fix: the whole-modulator decks run gear at signoff's reltol 1e-4 with trtol = 100 (default 7), a
50 ns step limit and gmin = 1e-10 (default 1e-12): about 4 s a cycle, against about 6 s with the
defaults and a 20 ns limit. gmin adds 1e-10 S across each junction: for the summing nodes, about
0.1 nA at 0.2 V, an input-referred error near 0.05 mV (i / (2 Cs fs)). The root cause of the stops
was not found; short block benches keep signoff's defaults.
