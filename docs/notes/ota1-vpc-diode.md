# OTA1: pMOS cascode bias diode too strong

Seen: the first VPC diode (2u/8u) put VPC at 0.2 V and left the pMOS loads only 0.49 V of Vsd,
far more than they need, at the cost of the cascodes' headroom.
Cause: the diode's W/L was too large for the current it carries.
Fix: 10u/10u, which places VPC so that loads and cascodes share the headroom (`ip/ota1.spice`).
