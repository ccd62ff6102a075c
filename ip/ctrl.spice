* ctrl: static CMOS control logic of tetdrift (DAC selects, Cr shorts, test mode, reset, bitstream).
* Ports: VDD VSS; inputs Q QB (comparator's SR latch), P1 P1D P2 P2B P2D (clkgen), TM, RSTN (pins);
*   outputs DP DPB DN DNB (DAC selects and complements), SH SHB (Cr bottom-plate shorts, P1D),
*   TMI TMIB (TM and complement), RST RSTB (reset and its complement, from RSTN latched in phase 2),
*   BS (bitstream pin, Q buffered), STB (the comparator's strobe: P1 while not in reset).
*   P1, P2, P2B and STB were added to the architecture's port list for review C2.
* DP = P2D AND Q (Cr+ bottom to VREFP, Cr- bottom to VREFN), DN = P2D AND QB (the crossed select):
* Q is static from P1's rise to the next P1 rise, and P1 rises only after P2D has fallen plus the
* gap, so a select moves only with P2D (review R7).
* Each complementary pair comes from one node: the true side through an inverter, the other
* through an always-on tg of matching delay, so both outputs switch on nearly the same edge.
* (A first cut also tied the two pre-driver nodes with weak cross-coupled inverters; they made
* the whole modulator's operating point and transient steps fragile and were taken out, see
* docs/notes/digital-keepers.md.)
* Loads (review C7: drivers sized for the real loads, not for an assumed 0.5 pF): DP DPB DN DNB
* drive the DAC tgs (integ1 4 um, integ2 1 um nMOS a select, twice that in pMOS), about 20-40 fF;
* SH SHB the Cr shorts (8 + 1 um nMOS), about 25-50 fF; TMI TMIB the test-mode mux (2 x 16 um
* nMOS, 2 x 32 um pMOS), about 100-150 fF; RST RSTB twelve 1 um reset tgs, about 30-60 fF. Drivers
* nMOS 1 um, pMOS 2.2 um give edges of 0.3-1 ns into these; sharper edges (the first cut's 0.1 ns)
* only multiplied the transient's timepoints (docs/notes/transient-cost.md). SH's rise and SHB's
* fall (the Cr shorts closing) are slowed on purpose to about 1 ns by weak long-channel devices
* (see the Cr shorts below). BS drives up to 1 pF off the IP (nMOS 6 um, pMOS 14 um).
.subckt ctrl VDD VSS Q QB P1 P1D P2 P2B P2D TM RSTN DP DPB DN DNB SH SHB TMI TMIB RST RSTB BS STB

* ---- DAC select +: NDP = NAND(P2D, Q); DPB = NDP, DP = NOT NDP (pair from NDP)
XMNDPna NDP P2D NDPX VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNDPnb NDPX Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNDPpa NDP P2D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNDPpb NDP Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMSPIn SPN NDP VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMSPIp SPN NDP VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XTSP NDP SPT VDD VSS VDD VSS tg W=0.7u L=0.13u
XMSPDan DPB SPN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSPDap DPB SPN VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 m=1
XMSPDbn DP SPT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSPDbp DP SPT VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 m=1

* ---- DAC select -: NDN = NAND(P2D, QB); DNB = NDN, DN = NOT NDN
XMNDNna NDN P2D NDNX VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNDNnb NDNX QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNDNpa NDN P2D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNDNpb NDN QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMSNIn SNN NDN VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMSNIp SNN NDN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XTSN NDN SNT VDD VSS VDD VSS tg W=0.7u L=0.13u
XMSNDan DNB SNN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSNDap DNB SNN VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 m=1
XMSNDbn DN SNT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSNDbp DN SNT VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 m=1

* ---- Cr bottom-plate shorts: SH = P1D, SHB = NOT P1D
* Closing edge (SH rising, SHB falling) slowed: the short swings the Cr bottoms from VREFP/VREFN to
* about 0.5 V and, with the Cs bottoms moving on P1D, kicks the summing node below its 0.2 V level
* faster than the nMOS-only top switch XT1 can hold it; with 2.2/1 um drivers (SH edge 0.08 ns) the
* kick took integ1's SN to -0.129 V at ff_hot, past dac_top_min's -0.1 V, and let XT2 leak from the
* held OTA input (review C7). Long-channel pull-up and pull-down (L = 0.5 um: the edge moves little
* over the corners) give SH 1.0-1.2 ns and SHB 0.65-0.81 ns (10-90 %, tt, ss_cold, ff_hot; scratch
* edge run into the two Cr-short tgs); SN's least is -0.020 V at ff_hot (docs/notes/dac-top-min.md).
* Opening edge (SH falling, SHB rising) kept fast: the short must open well before DP/DN.
XMSSIn SSN P1D VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMSSIp SSN P1D VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XTSS P1D SST VDD VSS VDD VSS tg W=0.7u L=0.13u
XMSSDan SH SSN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSSDap SH SSN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XMSSDbn SHB SST VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XMSSDbp SHB SST VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 m=1

* ---- test mode: TMI = TM, TMIB = NOT TM
XMSTIn STN TM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSTIp STN TM VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
XTST TM STT VDD VSS VDD VSS tg W=1u L=0.13u
XMSTDan TMI STN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSTDap TMI STN VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 m=1
XMSTDbn TMIB STT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSTDbp TMIB STT VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 m=1

* ---- reset latch (review C2): LN follows RSTN only while P2 is high and holds it while P2 is low,
* so reset is entered and released only in phase 2, never in the middle of a strobe. A static
* tg latch: input tg on P2, keeper tg on P2B through two inverters (LN -> LNB -> LF -> LN).
* Minimum devices: LN carries only the two inverters' gates.
XTLI RSTN LN P2 P2B VDD VSS tg W=0.5u L=0.13u
XMLAn LNB LN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMLAp LNB LN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMLBn LF LNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMLBp LF LNB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XTLK LF LN P2B P2 VDD VSS tg W=0.5u L=0.13u

* ---- comparator strobe (review C2): STB = P1 AND LN, so the StrongARM is not strobed while reset
* holds; it is also reset by RSTB (= LN), so Q = D = 0 until the first real strobe after release.
* STB drives the comparator's tail and precharge gates, about 10 fF: small gates suffice.
XMSBna SBN P1 SBX VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSBnb SBX LN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSBpa SBN P1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMSBpb SBN LN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMSBon STB SBN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSBop STB SBN VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
* STB's own load is only the comparator's tail and precharge gates (about 10 fF, an edge of tens of
* ps); a 1/2 um nMOS gate (about 20 fF) slows it to a few hundred ps, for the same reason as the
* latch loads in cmp (review C1).
XCSTB VSS STB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1

* ---- reset: RSTB = LN (the latched RSTN), RST = NOT LN
XMSRIn SRN LN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSRIp SRN LN VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
XTSR LN SRT VDD VSS VDD VSS tg W=1u L=0.13u
XMSRDan RSTB SRN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSRDap RSTB SRN VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 m=1
XMSRDbn RST SRT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSRDbp RST SRT VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 m=1

* ---- bitstream: BS = Q through two inverters; the output stage is the clkgen driver size (0.4 ns
* edges into 0.5 pF there), so about 1 ns into 1 pF, far inside the 40 ns BS window (not yet measured here)
XMBSan BSN Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMBSap BSN Q VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
XMBSbn BS BSN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XMBSbp BS BSN VDD VDD sg13_lv_pmos w=14u l=0.13u ng=6 m=1
.ends ctrl
