# tg: one wide finger read a higher on-resistance than a narrower one

Seen: tg W = 16 um in a single finger read a higher Ron than W = 8 um; a 32 um single-finger pMOS
read 40 to 200 times the Ron of the same width in four fingers (scratch Ron sweep).
Cause: the kit's PSP card behaves wrongly above about 12 um per finger.
Fix: `ip/tg.spice` splits each device into fingers of at most 4 um (ng = ceil(W / 4 um)).

Then, with even finger counts (the 16 um mux and input switches: 4 and 8 fingers), every
whole-modulator run stopped on 'Timestep too small' (node xdut.tmib, the mux's gate line) at a
clock edge after 10 to 40 cycles, at every corner and with every integration setting tried.
Cause (found by trial on the dac_order deck at ss_cold, which stopped at 19.53 us): the kit's
wrapper gives an even-finger device unequal source and drain junction areas; a switch's Vds
crosses zero at every sampling edge. Single fingers, odd counts, or narrower mux switches all ran.
Fix: odd finger counts in `ip/tg.spice` (ng rounded up to odd, still at most 4 um a finger); the
same deck then ran all 25 cycles (d_lag 5.96 ns, top plates -0.056 to 0.59 V).
