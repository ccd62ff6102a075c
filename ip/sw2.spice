* sw2: the second integrator's switch network (every transmission gate of ip/integ2.spice), a leaf
* cell of the signoff library, drawn by layout/switches.py.
* Each switch is the pair that ip/tg.spice gives: an nMOS of width W (drain A, gate EN, source B,
* body VSS) and a pMOS of 2 W (gate ENB, body VDD), both L = 0.13 um (minimum, for low Ron and
* injection), ng = ceil(width / 4 um) fingers (the kit's PSP card misbehaves above about 12 um a
* finger, docs/notes/tg-fingers.md). Device names are the integ2 instance's name with _N or _P.
* Ports: those of integ2 that the switches touch, then the inner nodes of integ2: SP SN (summing
* nodes, the Cs2 and Cr2 tops), CSPB CSNB CRPB CRNB (bottom plates), GP GN (OTA2's inputs), OUTP
* OUTN, CMC VBCM. Same structure as sw1 without the input swap: phase 2 puts both Cs2 bottoms on
* VOCM.
.subckt sw2 VDD VSS INP INN VREFP VREFN VCMI VOCM P1 P1B P1D P1DB P2 P2B P2D P2DB
+ DP DPB DN DNB SH SHB RST RSTB SP SN CSPB CSNB CRPB CRNB GP GN OUTP OUTN CMC VBCM
* Sampling switches at mid-rail (OTA1's outputs, VOCM): W = 8 um, about 4.7 kOhm at ss_cold,
* 3.8 ns into 0.8 pF.
XS1P_N CSPB P1D INP VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XS1P_P CSPB P1DB INP VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1
XS2P_N CSPB P2D VOCM VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XS2P_P CSPB P2DB VOCM VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1
XS1N_N CSNB P1D INN VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XS1N_P CSNB P1DB INN VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1
XS2N_N CSNB P2D VOCM VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XS2N_P CSNB P2DB VOCM VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1
* DAC of 0.2 pF: minimum switches suffice (4 ns into 0.2 pF at mid-rail, ss_cold, for the short).
XRPP_N CRPB DP VREFP VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRPP_P CRPB DPB VREFP VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XRPN_N CRPB DN VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRPN_P CRPB DNB VREFN VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XRNN_N CRNB DP VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRNN_P CRNB DPB VREFN VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XRNP_N CRNB DN VREFP VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRNP_P CRNB DNB VREFP VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XRSH_N CRPB SH CRNB VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRSH_P CRPB SHB CRNB VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* Top plates.
XT1P_N SP P1 VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XT1P_P SP P1B VCMI VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XT1N_N SN P1 VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XT1N_P SN P1B VCMI VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XT2P_N SP P2 GN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XT2P_P SP P2B GN VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XT2N_N SN P2 GP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XT2N_P SN P2B GP VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
* Reset switches (review R4, C3): both OTA inputs to VCMI, the outputs to each other and to VOCM,
* CMC to VBCM. With CMC pinned the sinks carry the replica's current, and the difference from
* what the OTA needs flows through the output ties: the outputs sit off VOCM by the replica error
* times (1 + gm_sink Ron), which the sense caps store and release adds back (review C3: 1 um ties,
* about 38 kOhm at ss_cold, put OTA2 49 mV off). The ties are sized for gm_sink Ron <= 0.2 at
* ss_cold (architecture): OTA2's sink gm is at most about 0.12 mS there, so Ron <= about 1.6 k Ohm
* at mid-rail, W = 24u (tg Ron x W is about 38 kOhm um at mid-rail, ss_cold; see the input
* switches). Their junctions load the outputs (counted in the OTA's load: a few hundred fF against
* Ci); their release kick is common mode and mostly cancels between the tg halves. The input ties,
* the output short and the CMC pin carry no DC current: minimum size.
XZGP_N GP RST VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XZGP_P GP RSTB VCMI VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XZGN_N GN RST VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XZGN_P GN RSTB VCMI VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XZOP_N OUTP RST VOCM VSS sg13_lv_nmos w=24u l=0.13u ng=6 m=1
XZOP_P OUTP RSTB VOCM VDD sg13_lv_pmos w=48u l=0.13u ng=12 m=1
XZON_N OUTN RST VOCM VSS sg13_lv_nmos w=24u l=0.13u ng=6 m=1
XZON_P OUTN RSTB VOCM VDD sg13_lv_pmos w=48u l=0.13u ng=12 m=1
XZOO_N OUTP RST OUTN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XZOO_P OUTP RSTB OUTN VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XZCM_N CMC RST VBCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XZCM_P CMC RSTB VBCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends sw2
