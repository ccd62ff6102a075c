# tg: one wide finger read a higher on-resistance than a narrower one

Seen: tg W = 16 um in a single finger read a higher Ron than W = 8 um; a 32 um single-finger pMOS
read 40 to 200 times the Ron of the same width in four fingers (scratch Ron sweep).
Cause: the kit's PSP card behaves wrongly above about 12 um per finger.
Fix: `ip/tg.spice` splits each device into fingers of at most 4 um (ng = ceil(W / 4 um)).

