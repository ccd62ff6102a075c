# The modulator's DC gain error at 0.25 FS: measured, cause not found (issue 12, part 1)

**Seen.** The state-corrected mean of the mod_dc deck (0.125 V differential, 0.25 FS), reference
settings (reltol 1e-4, trtol 7, 20 ns), scratch runs of this session with the drawn caps1, cmfb1
and ota1 extracted (docs/notes/transient-cost.md, attempt 6): 0.250079 at tt, 0.250076 at ss_cold,
0.250078 at ff_hot, a DC gain error of +0.031 to +0.032 % (the offset is under 1 uV, 2e-6 FS, so
it is gain). The deck's own settings give the same to 1e-5 FS (0.250085 at tt in the model bench's
transistor run). The model with the corner's block parameters reads 0.249995 at tt (-0.002 %):
match_exact 9e-5 FS against the row's 1e-3. The sign-off run of 856480b (the deck's settings) gives
0.250085 / 0.250079 / 0.250074 at tt / ss_cold / ff_hot (+0.034 / +0.032 / +0.030 %) and 0.250020 at
ff, 1.08 V, 125 C (+0.008 %); the model 0.249995 / 0.249993 / 0.249972.

**Ruled out, by reading, not by runs:** the coupling of the Cs and Cr bottom plates to the summing
nodes in caps1's extraction (1.17 fF and 0.88 fF a side): each plate returns to its phase-1 level
every cycle, so their charge sums to zero over a cycle; the cap_cmim model has no voltage
coefficient (the kit's cmim_core: area, perimeter and temperature terms only); Cs and Cr are the
same unit capacitor in equal numbers; OTA1's finite gain is in the model, which gives -0.002 %.

**Open.** Not traced to a circuit feature and not in the model (the model's CS and CR are the
nominal 2 pF). Candidates not yet run: the input switches' signal-dependent charge at the bottom
plates (16 um tgs at mid-rail), and the Cr bottom plates' phase-1 short (SH) leaving them off the
references' mid-level. On signoff/pending as `model-gain-error`.
