# integ1: input switches sized at tt only

Seen: the first `ip/integ1.spice` gave the input switches W = 4 um with a comment of "about
1 kOhm at mid-rail, Ron Cs = 2 ns"; at ss_cold (1.08 V, 0 C) a tg of that size reads 9.4 kOhm at
mid-rail, 19 ns into 2 pF, against the architecture's Ron Cs << 10 ns.
Cause: at mid-rail both halves of a tg have little overdrive at 1.08 V and 0 C.
Fix: W = 16 um for the input switches and the test-mode mux in series with them (2.35 kOhm,
4.7 ns at ss_cold), 8 um for the Cr short and the Cs2 switches (tg Ron sweep by helper run).
