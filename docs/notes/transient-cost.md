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
Fix: the whole-modulator decks run gear at signoff's reltol 1e-4 with trtol = 100 (default 7) and a
50 ns step limit: about 3.3 s a cycle with six runs side by side, cm_release's figures at tt within
0.1 mV of the default settings (2.42 / 25.53 mV against 2.30 / 25.41 mV at trtol 100 and 200 ns).
Short block benches keep signoff's defaults.
