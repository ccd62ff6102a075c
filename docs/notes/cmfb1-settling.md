# CMFB1: slow settling tail at ss_cold

Seen: OTA1 settled to only 6e-4 at 400 ns at ss_cold with 0.49 pF sense capacitors (scratch
settling run, ideal bias current).
Cause: the sinks' large gate capacitance on CMC slowed the common-mode loop; the CM kick from
slewing leaked into the differential output while it recovered.
Fix: 1.0 pF sense capacitors (0.25 pF refresh); the error at 400 ns fell to 2e-6. Raising the load
current for slew instead made settling and the CM error worse and was reverted.
