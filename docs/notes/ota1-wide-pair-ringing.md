# OTA1: a wider input pair rang in the phase-2 network

Seen: with a 440u/2.5u pair the phase-2 step response rang (scratch settling run).
Cause: the loop crossed near 30 MHz, onto the folding-node and booster poles, with about 26
degrees of phase margin.
Fix: 220u/5u (1,100 um2, the R11 area), crossing near 9 MHz with about 59 degrees.
