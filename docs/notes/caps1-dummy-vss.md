# caps1: dummy plates on a net that is not a port

Seen: the extracted caps1 carries the dummy ring's net as an inner node `vss` with only capacitors
on it (365 to 450 fF to the substrate, up to 110 fF to the signal nets). With the first (point-
symmetric) layout the caps1_c bench read a Cr/Cs error of 0.25 % at ff_hot; with the dummies'
net grounded (a scratch copy of ip/caps1.spice with a VSS port), 0.020 %.
Cause: ip/caps1.spice has no VSS port, so the dummies, tied to VSS in the layout, float in every
simulation of the extracted cell and couple the nets to each other through that node.
Fix: a VSS port on caps1 (`.subckt caps1 ... CINT CINB VSS`, and VSS in integ1's and the benches'
caps1 instances); LVS matches it (13 ports) with the layout as drawn. Not yet made in ip/: the
layout's owner does not own that file. The second layout happens to read 0.035 % either way.
