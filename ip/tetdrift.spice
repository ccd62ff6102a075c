* tetdrift: the top of the modulator (plain subcircuit, .include'd by the decks after
* ip/integ1.spice and ip/integ2.spice). Pins as in the architecture's pin table.
* BS = 1 means +FS (D = 1: OTA2's OUTP above OUTN at the strobe).
.subckt tetdrift VDD VSS INP INN VTST TM VREFP VREFN VCMI VOCM CLK RSTN BS
* Test-mode mux: TM = 1 feeds VTST to both input paths and opens INP/INN. It is in series with the
* sampling switch, so it has the same width (W = 16 um, about 2.35 kOhm at mid-rail at ss_cold).
XMP INP AP TMIB TMI VDD VSS tg W=16u
XMN INN AN TMIB TMI VDD VSS tg W=16u
XTP VTST AP TMI TMIB VDD VSS tg W=16u
XTN VTST AN TMI TMIB VDD VSS tg W=16u
XCLK VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clkgen
XCTL VDD VSS Q QB P1 P1D P2 P2B P2D TM RSTN DP DPB DN DNB SH SHB TMI TMIB RST RSTB BS STB ctrl
XBIAS VDD VSS IB1 IB2 bias
XI1 VDD VSS AP AN VREFP VREFN VCMI VOCM P1 P1B P1D P1DB P2 P2B P2D P2DB
+ DP DPB DN DNB SH SHB RST RSTB IB1 X1P X1N integ1
XI2 VDD VSS X1P X1N VREFP VREFN VCMI VOCM P1 P1B P1D P1DB P2 P2B P2D P2DB
+ DP DPB DN DNB SH SHB RST RSTB IB2 X2P X2N integ2
* The comparator is strobed by P1 (review R7), gated off while reset holds (STB, review C2), and
* reset with the integrators by RSTB, which ctrl releases only in phase 2.
XCMP VDD VSS X2P X2N STB RSTB Q QB cmp
.ends tetdrift
