* ota1_alone: OTA1's DC gain loop on the cell alone (signoff/ota1.toml: drc, lvs and pex of the
* drawn ota1 run there, and a row needs a bench whose cells are all drawn). The same loops and
* figures as benches/ota1_dc.sp (benches/ota1_loop.inc), with an ideal 10 uA sunk from IB, the
* bias cell's current at tt, 27 C, in place of the bias cell (not drawn). The specification's
* rows take OTA1's current from the bias cell (ota1_dc, review R3); this bench checks the drawn
* cell alone.
.param vdd=1.2
IB1 ib1 0 10u
.include ota1_loop.inc
.include ota1_meas.inc
.end
