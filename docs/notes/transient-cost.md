# Whole-modulator transients: cost and the integration settings

Seen (lead's runs, 17 cycles of cm_release at tt, five runs side by side): gear at reltol 1e-4
with a 20-100 ns step limit took 8-10 s a cycle, so one 297-cycle mod_dc run would take 40-50
minutes and the ten full-modulator runs of a sign-off about 450 CPU-minutes, against the 200 of
review R13. Gear at reltol 1e-3, 5e-4 and 2e-4 stopped on 'Timestep too small' (18.56 us into
dac_order and 83 us into mod_dc at tt, always as the clock generator's gap chain released P1).
Trapezoidal integration at reltol 1e-3 ran at 2.9 s a cycle but also stopped once (dac_order at
ss_cold), and where it ran its clock lines rang by +-6 mV from step to step, with a comparator
glitch in the same run that gear did not show.
Cause: about 380 PSP devices make each time point costly; gear's truncation-error control at
signoff's default trtol (7) spends most points in the integrators' slow settling; a looser Newton
tolerance loses convergence when P1 and the comparator switch together.
Fix: the whole-modulator decks keep gear at reltol 1e-4 and loosen only the truncation-error
tolerance (trtol = 100) with a 200 ns step limit: 4.2 s a cycle with five runs side by side, and
cm_release's figures at tt within 0.1 mV of the default settings (2.42 / 25.53 mV against
2.30 / 25.41 mV). Short block benches keep signoff's defaults.
