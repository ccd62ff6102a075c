# OTA1: the VPC and VBCM bias loop had a zero-current state

Seen: a scratch transient of a wider OTA1 in benches/ota1_settle.sp at ss_cold started from an
operating point with VBCM at 0.10 V, VPC at 0.84 V, the folding nodes at VDD and the sinks at
0.3 uA; the output common mode ran 0.5 V off.
Cause: VPC's diode took its current from an nMOS on VBCM, and VBCM's replica took its current
through pMOS cascodes on VPC: with VBCM low, VPC floats up, the replica cascodes are off and VBCM
stays low. The first cut has the same loop; no bench had landed in that state.
Fix: VPC's current comes from IB through its own nMOS mirror (MQ1, MQ2, MN1 in ip/ota1.spice),
2.5 uA more at tt; the same transient then started at the intended point at every corner.
