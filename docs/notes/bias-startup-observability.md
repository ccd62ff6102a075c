# bias_start: the VDD ramps alone did not show the start-up device working

Seen: with the start-up device removed, the beta multiplier still started from the 1 us and
10 ms ramps at every corner, so the planted fault was not caught.
Cause: the ramp couples into the core's gate node VN (about 0.13 V), and the K = 4 loop's gain
above one in weak inversion then starts it: in simulation the zero-current state is left by itself.
Fix: a third case in `benches/bias_start.sp` holds VN at VSS through the ramp and releases it
(bench-side switch); without the start-up device IB1 then stays at 5.6e-5 uA at ss_cold.
