# Reset: output ties fought the OTAs' common-mode drive (review C3)

Seen: cm_release read OTA2's output CM 25 mV off VOCM at tt and 49 mV at ss_cold (limit 30).
Cause: in reset CMC is pinned at VBCM, so the sinks carry the replica's current; the difference
from what the OTA needs flowed through 1 um output ties (about 38 kOhm at ss_cold), putting the
outputs off by the replica error times (1 + gm_sink Ron), which the sense caps stored.
First fix tried: no tie to VOCM and no pin on CMC (the SC CMFB running through reset). The
whole-modulator deck then had no DC path on CMC and its operating point failed at ss_cold
('Transient op failed'), so it was dropped.
Fix: ties sized for gm_sink Ron <= 0.2 at ss_cold: 96 um on OTA1's outputs, 24 um on OTA2's.
cm_release with the first-cut OTA1 (signoff sim, scratch configuration): OTA1 1.7 / 1.8 / 6.7 mV
and OTA2 21.1 / 22.2 / 25.9 mV at ss_cold / tt / ff_hot; what remains on OTA2 is mostly its
replica's own error, which release keeps.
