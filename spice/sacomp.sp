.subckt sacomp INP INN CLK T0 T1 T2 T3 T4 T5 Q QB VDD VSS

* tail and input pair
* 8 fins: about 10 mV pair sigma, inside the trim range with margin
NTAIL TAIL CLK VDD VDD pmos_lvt nfin=8
NINA XA INP TAIL VDD pmos_lvt nfin=8
NINB XB INN TAIL VDD pmos_lvt nfin=8

* regenerative latch
* 4 fins: resolves 1 mV in under 100 ps into the trim capacitance
NLPA OA OB XA VDD pmos_lvt nfin=4
NLPB OB OA XB VDD pmos_lvt nfin=4
NLNA OA OB VSS VSS nmos_lvt nfin=4
NLNB OB OA VSS VSS nmos_lvt nfin=4

* reset to ground while CLK is high
* 2 fins: clears every node well within the 2 ns reset phase
NRXA XA CLK VSS VSS nmos_lvt nfin=2
NRXB XB CLK VSS VSS nmos_lvt nfin=2
NROA OA CLK VSS VSS nmos_lvt nfin=2
NROB OB CLK VSS VSS nmos_lvt nfin=2

* trim bit complements
* 1 fin: static nets
NKN0 TB0 T0 VSS VSS nmos_rvt nfin=1
NKP0 TB0 T0 VDD VDD pmos_rvt nfin=1
NKN1 TB1 T1 VSS VSS nmos_rvt nfin=1
NKP1 TB1 T1 VDD VDD pmos_rvt nfin=1
NKN2 TB2 T2 VSS VSS nmos_rvt nfin=1
NKP2 TB2 T2 VDD VDD pmos_rvt nfin=1
NKN3 TB3 T3 VSS VSS nmos_rvt nfin=1
NKP3 TB3 T3 VDD VDD pmos_rvt nfin=1
NKN4 TB4 T4 VSS VSS nmos_rvt nfin=1
NKP4 TB4 T4 VDD VDD pmos_rvt nfin=1
NKN5 TB5 T5 VSS VSS nmos_rvt nfin=1
NKP5 TB5 T5 VDD VDD pmos_rvt nfin=1

* trim capacitors, switched to ground
* A bit that is set moves its capacitor from OB to OA, which lowers the threshold. The extra
* pair holds the two sides equal at code 32. The values are larger than binary because every
* switched node carries about 0.1 fF of its own in series. They are sized against the simulated
* step of each bit.
* 1 fin: a few kohm, so the largest capacitor still follows OA within a few ps
NTA0 CA0 T0 VSS VSS nmos_rvt nfin=1
NTB0 CB0 TB0 VSS VSS nmos_rvt nfin=1
NTA1 CA1 T1 VSS VSS nmos_rvt nfin=1
NTB1 CB1 TB1 VSS VSS nmos_rvt nfin=1
NTA2 CA2 T2 VSS VSS nmos_rvt nfin=1
NTB2 CB2 TB2 VSS VSS nmos_rvt nfin=1
NTA3 CA3 T3 VSS VSS nmos_rvt nfin=1
NTB3 CB3 TB3 VSS VSS nmos_rvt nfin=1
NTA4 CA4 T4 VSS VSS nmos_rvt nfin=1
NTB4 CB4 TB4 VSS VSS nmos_rvt nfin=1
NTA5 CA5 T5 VSS VSS nmos_rvt nfin=1
NTB5 CB5 TB5 VSS VSS nmos_rvt nfin=1
NTAX CAX VSS VSS VSS nmos_rvt nfin=1
NTBX CBX VDD VSS VSS nmos_rvt nfin=1
CA0 OA CA0 {40a*cfac}
CB0 OB CB0 {40a*cfac}
CA1 OA CA1 {60a*cfac}
CB1 OB CB1 {60a*cfac}
CA2 OA CA2 {93a*cfac}
CB2 OB CB2 {93a*cfac}
CA3 OA CA3 {148a*cfac}
CB3 OB CB3 {148a*cfac}
CA4 OA CA4 {248a*cfac}
CB4 OB CB4 {248a*cfac}
CA5 OA CA5 {450a*cfac}
CB5 OB CB5 {450a*cfac}
CAX OA CAX {40a*cfac}
CBX OB CBX {40a*cfac}

* output inverters
* 2 fins: light load on the latch, and an inverted level for the nand latch
NIAN IA OA VSS VSS nmos_rvt nfin=2
NIAP IA OA VDD VDD pmos_rvt nfin=2
NIBN IB OB VSS VSS nmos_rvt nfin=2
NIBP IB OB VDD VDD pmos_rvt nfin=2

* nand sr latch
* Both inputs return high in reset, so Q and QB hold the last decision through the whole update.
* 2 fins: drives one logic input
NQN1 Q IB QS VSS nmos_rvt nfin=2
NQN2 QS QB VSS VSS nmos_rvt nfin=2
NQP1 Q IB VDD VDD pmos_rvt nfin=2
NQP2 Q QB VDD VDD pmos_rvt nfin=2
NBN1 QB IA BS VSS nmos_rvt nfin=2
NBN2 BS Q VSS VSS nmos_rvt nfin=2
NBP1 QB IA VDD VDD pmos_rvt nfin=2
NBP2 QB Q VDD VDD pmos_rvt nfin=2

Cw_tail TAIL VSS {cwire}
Cw_xa XA VSS {cwire}
Cw_xb XB VSS {cwire}
Cw_oa OA VSS {cwire}
Cw_ob OB VSS {cwire}
Cw_ca0 CA0 VSS {cwire}
Cw_ca1 CA1 VSS {cwire}
Cw_ca2 CA2 VSS {cwire}
Cw_ca3 CA3 VSS {cwire}
Cw_ca4 CA4 VSS {cwire}
Cw_ca5 CA5 VSS {cwire}
Cw_cb0 CB0 VSS {cwire}
Cw_cb1 CB1 VSS {cwire}
Cw_cb2 CB2 VSS {cwire}
Cw_cb3 CB3 VSS {cwire}
Cw_cb4 CB4 VSS {cwire}
Cw_cb5 CB5 VSS {cwire}
Cw_tb0 TB0 VSS {cwire}
Cw_tb1 TB1 VSS {cwire}
Cw_tb2 TB2 VSS {cwire}
Cw_tb3 TB3 VSS {cwire}
Cw_tb4 TB4 VSS {cwire}
Cw_tb5 TB5 VSS {cwire}
Cw_cax CAX VSS {cwire}
Cw_cbx CBX VSS {cwire}
Cw_ia IA VSS {cwire}
Cw_ib IB VSS {cwire}
Cw_qs QS VSS {cwire}
Cw_bs BS VSS {cwire}
Cw_q Q VSS {cwire}
Cw_qb QB VSS {cwire}
.ends
