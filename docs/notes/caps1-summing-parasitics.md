# caps1: wiring on the summing nodes raised the folded noise past 12 uV

Seen: the noise bench (`signoff sim` of the noise bench at 125 C, with caps1 and cmfb1 given their
drawn layouts in a scratch copy of the models configuration, on the working tree's ota1 and
benches/noise.sp of 2026-12-23) read 13.22 uV at ff_hot with the first drawn caps1, against
11.21 uV with the caps1 schematic (limit 12). The bench's summing-node parasitic cps_ff went from
122 to 341 fF, the noise bandwidth fn_mhz from 19.3 to 29.8, the folded part vn_fold_uv from 8.2
to 10.6.
Cause: the first cut made every capacitor point-symmetric, Ci+ and Ci- interleaved through the
array, so each net needed buses on both sides of the array, joined around it. Long TopMetal1
buses and TopMetal2 joiners beside VSS, tracks over the other side's plates and the dummy rows put
about 435 fF on each side's top plates (all extracted wiring from the P tops to anything but
another P top, own bottom plates included).
Fix: side P (Cs+, Cr+, Ci+) in the upper half, side N in the lower half, each net one bus on its
own side, as long as its tracks. Cr/Cs stays common-centroid on each side; each Ci's centroid is
half a row (14 um) from its Cs's. Per side 203 fF; area 86,487 -> 71,339 um2; Cr/Cs error
0.035 % (caps1_c bench, ff_hot). Noise with it: 11.28 (tt), 10.65 (ss_cold), 12.46 uV (ff_hot):
ff_hot is still over 12 uV with the drawn caps1 and the schematic ota1. Still open.
