# ota2: the sinks' finger width moved the output common mode at release

**Seen.** Drawing ota2 (issue 14, part 2) with the schematic's fingers, the folding sinks XM3 and
XM4 (45u/7.5u) had 5 fingers of 9 um while the VBCM replica XMR6 (22.5u/7.5u) has 3 of 7.5 um:
the mismatch that docs/notes/ota1-layout.md (section 1) found in ota1. Row `cm_release_ota2`
(OTA2's output CM against VOCM from release to cycle 8, at most 30 mV) read 22.562 mV at tt on the
schematic (`signoff sim signoff/tetdrift.toml cm_release --corner tt --schematic`, this session),
18.8-25.5 mV over its 10 mismatch samples and 26.3 mV at ff_hot in the sign-off run of 9433b5b
(datasheet): the least margin of the common-mode rows.

**Cause.** CMC = VBCM gives each sink half the tail plus a load only if a sink finger is a copy of
a replica finger; the kit's PSP card has a width dependence. A scratch .op of ota2 in the
ota2_alone loop (tt, 27 C, the CM loop putting the outputs at VOCM) read CMC - VBCM = -4.04 mV with
5 fingers of 9 um and +0.38 mV with 6 fingers of 7.5 um (same w and l). At release the reset ties
hold the outputs at VOCM against that error, and the sense caps keep it (review C3).

**Fix.** XM3 and XM4 are 6 fingers of 7.5 um (`ip/ota2.spice`, `layout/integ2.py` row r6), the
same 45u/7.5u. `cm_release_ota2` at tt on the schematic: 2.532 mV (was 22.562; scratch copy of
signoff/tetdrift.toml naming this ota2 as the schematic, nominal run). On the drawn cells: the
figures in docs/notes/integ2-layout.md. ota2_block_gain (the drawn ota2 alone,
`signoff run signoff/ota2.toml`): 82.207 / 80.304 / 78.974 dB at tt / ss_cold / ff_hot (82.273 /
80.400 / 79.004 with 9 um fingers).
