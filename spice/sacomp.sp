.subckt sacomp INP INN CLK T0 T1 T2 T3 T4 T5 T6 Q QB VDD VSS

* tail and input pair
* 8 fins: about 10 mV pair sigma, inside the trim range with margin
NTAIL TAIL CLK VDD VDD pmos_lvt nfin=8
NINA XA INP TAIL VDD pmos_lvt nfin=8
NINB XB INN TAIL VDD pmos_lvt nfin=8

* regenerative latch
* 4 fins: resolves 1 mV within 0.3 ns into the trim capacitance at every corner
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
NKN6 TB6 T6 VSS VSS nmos_rvt nfin=1
NKP6 TB6 T6 VDD VDD pmos_rvt nfin=1

* trim capacitors
* A set bit moves its capacitor from OB to OA, which lowers the threshold. An open switch leaves
* its capacitor in series with the switched node, so each node carries 1 fF of its own. The wire
* estimate on that node does not scale with cfac, and without the 1 fF the large bits lost weight
* at ss and the step from code 63 to 64 went the wrong way. Bits 0 to 4 are set against the
* simulated weight of each bit at tt and ss (0.25 V common mode), about 1.5 mV a step at tt and 2 mV
* at ss. Bits 5 and 6 are set against the carry steps measured at the filter's common mode (0.185 to
* 0.200 V), which puts them within 0.6 to 1.4 mean steps at tt and ss but leaves the step from code
* 63 to 64 near two mean steps at ff.
* switch fins grow with the capacitor, so every bit settles within about 5 ps of the latch edge
NTA0 CA0 T0 VSS VSS nmos_slvt nfin=1
NTB0 CB0 TB0 VSS VSS nmos_slvt nfin=1
CA0 OA CA0 {219a*cfac}
CB0 OB CB0 {219a*cfac}
CPA0 CA0 VSS {1f*cfac}
CPB0 CB0 VSS {1f*cfac}
NTA1 CA1 T1 VSS VSS nmos_slvt nfin=1
NTB1 CB1 TB1 VSS VSS nmos_slvt nfin=1
CA1 OA CA1 {316a*cfac}
CB1 OB CB1 {316a*cfac}
CPA1 CA1 VSS {1f*cfac}
CPB1 CB1 VSS {1f*cfac}
NTA2 CA2 T2 VSS VSS nmos_slvt nfin=1
NTB2 CB2 TB2 VSS VSS nmos_slvt nfin=1
CA2 OA CA2 {469a*cfac}
CB2 OB CB2 {469a*cfac}
CPA2 CA2 VSS {1f*cfac}
CPB2 CB2 VSS {1f*cfac}
NTA3 CA3 T3 VSS VSS nmos_slvt nfin=2
NTB3 CB3 TB3 VSS VSS nmos_slvt nfin=2
CA3 OA CA3 {674a*cfac}
CB3 OB CB3 {674a*cfac}
CPA3 CA3 VSS {1f*cfac}
CPB3 CB3 VSS {1f*cfac}
NTA4 CA4 T4 VSS VSS nmos_slvt nfin=3
NTB4 CB4 TB4 VSS VSS nmos_slvt nfin=3
CA4 OA CA4 {1032a*cfac}
CB4 OB CB4 {1032a*cfac}
CPA4 CA4 VSS {1f*cfac}
CPB4 CB4 VSS {1f*cfac}
NTA5 CA5 T5 VSS VSS nmos_slvt nfin=5
NTB5 CB5 TB5 VSS VSS nmos_slvt nfin=5
CA5 OA CA5 {1637a*cfac}
CB5 OB CB5 {1637a*cfac}
CPA5 CA5 VSS {1f*cfac}
CPB5 CB5 VSS {1f*cfac}
NTA6 CA6 T6 VSS VSS nmos_slvt nfin=8
NTB6 CB6 TB6 VSS VSS nmos_slvt nfin=8
CA6 OA CA6 {2726a*cfac}
CB6 OB CB6 {2726a*cfac}
CPA6 CA6 VSS {1f*cfac}
CPB6 CB6 VSS {1f*cfac}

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
Cw_ia IA VSS {cwire}
Cw_ib IB VSS {cwire}
Cw_qs QS VSS {cwire}
Cw_bs BS VSS {cwire}
Cw_q Q VSS {cwire}
Cw_qb QB VSS {cwire}
Cw_ca0 CA0 VSS {cwire}
Cw_ca1 CA1 VSS {cwire}
Cw_ca2 CA2 VSS {cwire}
Cw_ca3 CA3 VSS {cwire}
Cw_ca4 CA4 VSS {cwire}
Cw_ca5 CA5 VSS {cwire}
Cw_ca6 CA6 VSS {cwire}
Cw_cb0 CB0 VSS {cwire}
Cw_cb1 CB1 VSS {cwire}
Cw_cb2 CB2 VSS {cwire}
Cw_cb3 CB3 VSS {cwire}
Cw_cb4 CB4 VSS {cwire}
Cw_cb5 CB5 VSS {cwire}
Cw_cb6 CB6 VSS {cwire}
Cw_tb0 TB0 VSS {cwire}
Cw_tb1 TB1 VSS {cwire}
Cw_tb2 TB2 VSS {cwire}
Cw_tb3 TB3 VSS {cwire}
Cw_tb4 TB4 VSS {cwire}
Cw_tb5 TB5 VSS {cwire}
Cw_tb6 TB6 VSS {cwire}
.ends
