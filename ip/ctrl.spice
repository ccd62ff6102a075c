* ctrl: static CMOS control logic of tetdrift (DAC selects, Cr shorts, test mode, reset, bitstream).
* Ports: VDD VSS; inputs Q QB (comparator's SR latch), P1D P2D (clkgen), TM, RSTN (pins);
*   outputs DP DPB DN DNB (DAC selects and complements), SH SHB (Cr bottom-plate shorts, P1D),
*   TMI TMIB (TM and complement), RST RSTB (NOT RSTN and RSTN), BS (bitstream pin, Q buffered).
* DP = P2D AND Q (Cr+ bottom to VREFP, Cr- bottom to VREFN), DN = P2D AND QB (the crossed select):
* Q is static from P1's rise to the next P1 rise, and P1 rises only after P2D has fallen plus the
* gap, so a select moves only with P2D (review R7).
* Each complementary pair comes from one node: the true side through an inverter, the other
* through an always-on tg of matching delay, so both outputs switch on nearly the same edge.
* (A first cut also tied the two pre-driver nodes with weak cross-coupled inverters; they made
* the whole modulator's operating point and transient steps fragile and were taken out, see
* docs/notes/digital-keepers.md.)
* Loads: DP DPB DN DNB SH SHB about 0.2 pF of tg gates (drivers nMOS 2 um, pMOS 4.5 um);
* TMI TMIB RST RSTB about 0.5 pF (nMOS 4 um, pMOS 9 um); BS up to 1 pF (nMOS 6 um, pMOS 14 um).
.subckt ctrl VDD VSS Q QB P1D P2D TM RSTN DP DPB DN DNB SH SHB TMI TMIB RST RSTB BS

* ---- DAC select +: NDP = NAND(P2D, Q); DPB = NDP, DP = NOT NDP (pair from NDP)
XMNDPna NDP P2D NDPX VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNDPnb NDPX Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNDPpa NDP P2D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNDPpb NDP Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMSPIn SPN NDP VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMSPIp SPN NDP VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XTSP NDP SPT VDD VSS VDD VSS tg W=0.7u L=0.13u
XMSPDan DPB SPN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMSPDap DPB SPN VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=2 m=1
XMSPDbn DP SPT VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMSPDbp DP SPT VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=2 m=1

* ---- DAC select -: NDN = NAND(P2D, QB); DNB = NDN, DN = NOT NDN
XMNDNna NDN P2D NDNX VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNDNnb NDNX QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNDNpa NDN P2D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNDNpb NDN QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMSNIn SNN NDN VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMSNIp SNN NDN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XTSN NDN SNT VDD VSS VDD VSS tg W=0.7u L=0.13u
XMSNDan DNB SNN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMSNDap DNB SNN VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=2 m=1
XMSNDbn DN SNT VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMSNDbp DN SNT VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=2 m=1

* ---- Cr bottom-plate shorts: SH = P1D, SHB = NOT P1D
XMSSIn SSN P1D VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMSSIp SSN P1D VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XTSS P1D SST VDD VSS VDD VSS tg W=0.7u L=0.13u
XMSSDan SH SSN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMSSDap SH SSN VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=2 m=1
XMSSDbn SHB SST VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMSSDbp SHB SST VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=2 m=1

* ---- test mode: TMI = TM, TMIB = NOT TM
XMSTIn STN TM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSTIp STN TM VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
XTST TM STT VDD VSS VDD VSS tg W=1u L=0.13u
XMSTDan TMI STN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMSTDap TMI STN VDD VDD sg13_lv_pmos w=9u l=0.13u ng=4 m=1
XMSTDbn TMIB STT VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMSTDbp TMIB STT VDD VDD sg13_lv_pmos w=9u l=0.13u ng=4 m=1

* ---- reset: RSTB = RSTN, RST = NOT RSTN
XMSRIn SRN RSTN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSRIp SRN RSTN VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
XTSR RSTN SRT VDD VSS VDD VSS tg W=1u L=0.13u
XMSRDan RSTB SRN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMSRDap RSTB SRN VDD VDD sg13_lv_pmos w=9u l=0.13u ng=4 m=1
XMSRDbn RST SRT VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMSRDbp RST SRT VDD VDD sg13_lv_pmos w=9u l=0.13u ng=4 m=1

* ---- bitstream: BS = Q through two inverters; the output stage is the clkgen driver size (0.4 ns
* edges into 0.5 pF there), so about 1 ns into 1 pF, far inside the 40 ns BS window (not yet measured here)
XMBSan BSN Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMBSap BSN Q VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
XMBSbn BS BSN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XMBSbp BS BSN VDD VDD sg13_lv_pmos w=14u l=0.13u ng=6 m=1
.ends ctrl
