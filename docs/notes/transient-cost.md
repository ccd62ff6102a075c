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
Those six runs were short (17 and 25 cycles): in the sign-off run that followed, nine of the ten
297-cycle runs with those settings stopped too (after 10 to 100 cycles). Signoff's own settings
(gear, reltol 1e-4, trtol 7) with a 20 ns limit ran 6 short runs and stopped once in 4 long ones
seen so far (mod_dc at tt and 1.08 V after 134 cycles). Turning off the kit's GIDL model
(swgidl) or its gate current (swigate) in a scratch copy of the model cards did not move the stop
of the dac_order deck at 18.564 us; nor did removing the test-mode mux altogether (the node named
in the message then became the clock buffer's xdut.xclk.ckb), so the named node is not the place.
The digital cells alone (clkgen, ctrl, cmp) ran 307 cycles with the loose settings without a stop.
State: not mended. The whole-modulator decks run signoff's settings with a 20 ns step limit (about
6-8 s a cycle); a run that stops is a failed row and stands on signoff/pending with this note.
Next step: find the element whose equations fail at the clock edge (bisect the analog cells with a
fixed comparator input), rather than tuning the simulator further.
