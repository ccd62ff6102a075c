* tg: sg13_lv transmission gate, the one switch of the tetdrift IP.
* Ports: A B (the switched terminals), EN (nMOS gate), ENB (pMOS gate), VDD, VSS (bodies).
* Parameters: W, the nMOS width; the pMOS is 2 W (hole mobility about a third of the
* electron's in sg13_lv, so 2 W balances Ron near mid-rail without doubling the charge
* injection of a 3 W device); L, both lengths (minimum 0.13 um for low Ron and injection).
* Fingers: at most 4 um each (ng = ceil(width / 4 um)); the kit's PSP card misbehaves above about
* 12 um a finger (a 32 um single-finger pMOS read 40x (tt) to 200x (ss, 0 C) the Ron of the same
* width in 4 fingers, scratch check at 0.6 V; docs/notes/tg-fingers.md).
.subckt tg A B EN ENB VDD VSS W=1u L=0.13u
* nMOS half: conducts from VSS to about VDD - 0.45 V; carries the VCMI (0.2 V) and VREFN switches alone.
XMN A EN B VSS sg13_lv_nmos w={W} l={L} ng={max(1, ceil(W/4u - 1e-3))} m=1
* pMOS half: conducts from VDD down to about 0.45 V; carries VREFP (1.0 V).
XMP A ENB B VDD sg13_lv_pmos w={2*W} l={L} ng={max(1, ceil(2*W/4u - 1e-3))} m=1
.ends tg
