# The modulator's DC gain error at 0.25 FS: caps1's wiring makes Cs 0.7 fF larger than Cr (issue 12, part 1)

**Seen.** The state-corrected mean of the mod_dc deck (0.125 V differential, 0.25 FS), reference
settings (reltol 1e-4, trtol 7, 20 ns), scratch runs with the drawn caps1, cmfb1 and ota1
extracted (docs/notes/transient-cost.md, attempt 6): 0.250079 at tt, 0.250076 at ss_cold, 0.250078
at ff_hot, a DC gain error of +0.031 to +0.032 % (the offset is under 1 uV, 2e-6 FS, so it is
gain). The sign-off run of 856480b (the deck's settings) gave 0.250085 / 0.250079 / 0.250074 at
tt / ss_cold / ff_hot (+0.034 / +0.032 / +0.030 %) and 0.250020 at ff, 1.08 V, 125 C (+0.008 %);
the model, which then took the nominal 2 pF for both Cs and Cr, 0.249995 / 0.249993 / 0.249972
(-0.002 / -0.003 / -0.011 %, OTA1's finite gain).

**Cause.** Full scale is Cr (VREFP - VREFN) / (2 Cs), so the bits' mean is the input times Cs / Cr.
integ1 joins the top plates of Cs+ and Cr+ at SP (and of Cs-, Cr- at SN), so each capacitor's
charge per volt of its bottom plate is its cap_cmim units plus the wiring coupling from its bottom
plate to both tops. In caps1's extraction (`signoff extract signoff/caps1.toml caps1`, this
session) the wiring adds, per side, CSPB-CSPT 5.60 fF + CSPB-CRPT 0.79 fF = 6.39 fF to Cs and
CRPB-CRPT 4.97 fF + CRPB-CSPT 0.72 fF = 5.69 fF to Cr: Cs is 0.70 fF larger. `benches/caps1_c.sp`
(each capacitor into its own top alone) reads Cr/Cs - 1 = -0.031 % at tt (its row,
caps1_fs_ratio, allows 0.1 %); the new `benches/model_caps.sp` (each into its side's joined top,
as integ1 connects them) reads Cs/Cr - 1 = +0.035 % at tt (cap_typ), +0.032 % at ss_cold (cap_wcs,
larger units, the same wiring) and +0.039 % at ff_hot (cap_bcs) in scratch runs of this session.
With OTA1's finite gain (-0.002 to -0.011 % in the model) that leaves +0.033 / +0.029 / +0.028 %
against the transistor runs' +0.034 / +0.032 / +0.030 %.

**Ruled out before, by reading:** the coupling of the Cs and Cr bottom plates to the OTA's inputs
GN/GP (Ci is always in feedback, so each plate's return to its phase-1 level takes the same charge
back); the cap_cmim model's voltage coefficient (it has none); unequal unit counts (2 and 2).

**Fix.** In the model, not the layout: benches/model.py runs benches/model_caps.sp at the corner
and gives the model CS, CR (and CI1) as drawn, so the model carries the same gain error
(model_cs_cr_pct in the model bench's output; the match, match_exact, compares corrected means
that both carry it). `signoff sim signoff/tetdrift.toml model --corner tt` (this session): the
model's corrected mean 0.2500825 against the transistor run's 0.2500848, match_exact 2.4e-6 FS
(9e-5 before), model_cs_cr_pct 0.035. The wiring itself is left: 0.035 % is a gain error no row of the
specification limits, and caps1 is redrawn in issue 13 (the first OTA's load capacitors), where
the Cs and Cr bottom-plate leads can be made alike.
