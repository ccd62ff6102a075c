* cmp: StrongARM latch comparator plus NAND SR latch (the modulator's 1-bit quantizer).
* Ports: VDD VSS INP INN (from OTA2's outputs, CM = VOCM = VDD/2), CLK (the strobe: ctrl's STB,
*   which is P1 while not in reset, review C2),
*   RSTN (low: Q = 0, QB = 1 whatever the latch does), Q QB (held from one CLK rise to the next).
* Function: CLK low precharges the four internal nodes to VDD (no static current, tail off);
* CLK's rise turns the tail on and the latch decides; the SR latch holds Q until the next rise.
* Q = 1 when INP > INN.
* Input pair: nMOS, W/L = 3/0.2 um: sigma(dVth) = 3.9 mV um / sqrt(0.6 um2) = 5.0 mV a device,
* 7.1 mV for the pair (the loop shapes it; 10 mV allowed); about 6 fF of gate per input, well
* under the 50 fF that OTA2 may see. Gm at VGS = VDD/2 is what sets the 1 mV decision at ss, 0 C.
.subckt cmp VDD VSS INP INN CLK RSTN Q QB

* ---- StrongARM latch
* tail switch: on while CLK is high
XMT TS CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* input pair (separate instances: each draws its own mismatch)
XM1 DI1 INP TS VSS sg13_lv_nmos w=3u l=0.2u ng=2 m=1
XM2 DI2 INN TS VSS sg13_lv_nmos w=3u l=0.2u ng=2 m=1
* cross-coupled nMOS: OUTA is the INP side and falls first when INP > INN
XM3 OUTA OUTB DI1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM4 OUTB OUTA DI2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* cross-coupled pMOS: regenerate to full rails, no static current once decided
XM5 OUTA OUTB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM6 OUTB OUTA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* precharge pMOS (CLK low): outputs and the pair's drains to VDD, so each decision starts clean
* and no memory of the last one remains (small: they only have to charge some 10 fF in half a cycle)
XMP1 OUTA CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMP2 OUTB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMP3 DI1 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMP4 DI2 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1

* ---- latch output loads (review C1): the bare latch regenerated in about 0.1 ns, a hundred times
* faster than the 10 ns decision budget, and that event, the fastest in the modulator, was where
* most stops of the long transients fell (docs/notes/transient-cost.md). A 2/2 um nMOS gate on each
* output (about 40 fF in inversion, equal on both sides) slows the decision at 1 mV to 1.6 ns at
* tt and 4.5 ns at ss_cold (benches/cmp.sp), inside the budget.
XCLA VSS OUTA VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XCLB VSS OUTB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1

* ---- output inverters: equal, small loads on OUTA and OUTB; S, R go high on a decision
XMBAn S OUTA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMBAp S OUTA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMBBn R OUTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMBBp R OUTB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* ---- SN = NAND(S, RSTN): active-low set, blocked while RSTN is low
XMSNa SN S SNX VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSNb SNX RSTN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSPa SN S VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMSPb SN RSTN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* ---- RN = NAND(R, VDD): active-low reset; the tied input matches SN's delay
XMRNa RN R RNX VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMRNb RNX VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMRPa RN R VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* ---- SR latch: Q = NAND(SN, QB); QB = NAND(RN, Q, RSTN) (RSTN low forces QB = 1, so Q = 0)
XMQna Q SN QX VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQnb QX QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQpa Q SN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMQpb Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMBna QB RN QBX VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMBnb QBX Q QBY VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMBnc QBY RSTN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMBpa QB RN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMBpb QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMBpc QB RSTN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends cmp
