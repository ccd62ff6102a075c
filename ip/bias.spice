* bias: constant-gm beta multiplier with start-up, the current source of tetdrift.
* Ports: VDD, VSS; IB1 sinks 10 uA (tt, 27 C) from OTA1's diode-connected pMOS (node at about
* 0.5-0.8 V); IB2 sinks 5 uA from OTA2's. Core 2 x 5 uA + outputs 15 uA = 25 uA at tt (<= 40 uA).
* The core holds gm of MN1 at 2(1 - 1/sqrt(K)) / R with K = 4, so its current goes as
* 1 / (mu Cox (W/L) R^2): it follows mobility (and the rppd sheet), not a fixed value.
* All current devices are L = 4 um: output resistance against the 1.08-1.32 V supply and the
* 0.5-0.8 V output nodes, and area against mismatch of the 1:2 and 1:1 output copies.
.subckt bias VDD VSS IB1 IB2
* pMOS mirror, 1:1. W/L = 16/4: Vsg about 0.5 V at 5 uA, so VP stays well above MN2's source.
XMP1 VN VP VDD VDD sg13_lv_pmos w=16u l=4u ng=4 m=1
XMP2 VP VP VDD VDD sg13_lv_pmos w=16u l=4u ng=4 m=1
* nMOS pair: MN1 the diode (unit), MN2 = 4 units (K = 4) as separate instances, so each unit
* draws its own mismatch. W/L = 2/4 keeps MN1 in strong inversion (Vov about 0.15 V at 5 uA):
* constant gm by the square law, not a PTAT subthreshold current.
XMN1  VN VN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
XMN2A VP VN VS  VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
XMN2B VP VN VS  VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
XMN2C VP VN VS  VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
XMN2D VP VN VS  VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
* R sets the current: I = 1 / (2 beta1 R^2) for K = 4. rppd, w = 1 um (wide for matching and
* low 1/f), l = 98 um (about 25 kOhm) gives 5.0 uA a branch at tt, 27 C (scratch .op).
XR1 VS VSS VSS rppd w=1u l=98u b=0
* Outputs: copies of MN1 at its gate; IB1 = 2 units (10 uA), IB2 = 1 unit (5 uA), separate
* instances. Their drains sit at the OTAs' diode level, 0.5-0.8 V, near VN: copy error is small.
XMO1A IB1 VN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
XMO1B IB1 VN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
XMO2  IB2 VN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
* Start-up. With the core off VN = 0: MS2 is off, the long pMOS MS3 pulls SU to VDD, MS1 pulls VP
* low, the pMOS mirror turns on and feeds MN1. Once VN passes MS2's threshold MS2 pulls SU to about
* 0 V and MS1 is off. MS3 (W/L = 0.15/40, gate at VSS) is the only device that draws current after
* start-up: 0.14 uA at tt, 0.10 at ss_cold, 0.16 at ff_hot (scratch .op of the cell with its loads).
XMS3 SU  VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 m=1
XMS2 SU  VN  VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMS1 VP  SU  VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends bias
