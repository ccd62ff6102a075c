# sinc3 flow: hold repair ran out of buffers

**Seen.** The first ORFS run of flow/config.mk (flow/sinc3.sdc with `set_clock_uncertainty 1.0`)
stopped in CTS: `repair_timing` found 197 endpoints missing hold by up to 0.82 ns, inserted 519 hold
buffers, and quit with RSZ-0060 (max buffer count). The worst path was rst_q[0] to rst_q[1], two
registers side by side with no logic between them.

**Cause.** The SDC's one `set_clock_uncertainty` applied to hold as well as setup. Every register
of sinc3 launches and captures on the same falling edge of one tree, so a 1 ns hold uncertainty
asked each register-to-register path for 1 ns of delay: buffers on almost every flop's D.

**Fix.** Separate figures: `-setup 1.0` (the clock source's jitter and margin against a
1953 ns period) and `-hold 0.1`. With them the flow runs through; the run of
`signoff sim signoff/tetdrift.toml flow` read setup slack 584.975 ns and hold slack 0.0915 ns at
the platform's typical corner.
