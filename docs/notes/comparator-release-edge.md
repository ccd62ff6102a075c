# BS edge at reset release

Seen: dac_order's first BS timing figure read 977 ns after a CLK rise (pin table: 40 ns).
Cause: RSTN rises at CLK's fall while P1 is still high for a few ns, so the SR latch takes the
decision the StrongARM made at the last strobe during reset, and BS moves at release, half a
cycle after the CLK rise. The DAC is not disturbed: D is settled before P2D rises.
Fix: the bench judges BS edges from the first strobe after release on (`bs_delay_ns`, 10-13 ns in
the lead's runs) and prints the release edge apart (`bs_release_ns`, about 1.2 ns after release).
The latch itself is unchanged; holding Q at 0 until the first strobe is a later choice.
