.subckt dline CK CKB L LB P0 P1 P2 P3 P4 P5 P6 P7 BT1 BT2 BT3 VREG VSS

* input stage, loads follow the band so that L has the same edge rate as the taps
Xistage CK CKB L LB BT1 BT2 BT3 VREG VSS dstage

* line
Xstage1 L LB P1 P5 BT1 BT2 BT3 VREG VSS dstage
Xstage2 P1 P5 P2 P6 BT1 BT2 BT3 VREG VSS dstage
Xstage3 P2 P6 P3 P7 BT1 BT2 BT3 VREG VSS dstage
Xstage4 P3 P7 P4 P0 BT1 BT2 BT3 VREG VSS dstage

* dummy stage inputs on p4 and p0
* 4 fins lvt: copy of a stage driver
Ndin4_p DIN4 P4 VREG VREG pmos_lvt nfin=4
* 4 fins lvt: same
Ndin4_n DIN4 P4 VSS VSS nmos_lvt nfin=4
* 4 fins lvt: same
Ndin0_p DIN0 P0 VREG VREG pmos_lvt nfin=4
* 4 fins lvt: same
Ndin0_n DIN0 P0 VSS VSS nmos_lvt nfin=4
* 20 fins lvt: copy of the fixed load, so the dummy output moves at a stage's rate and the
* Miller charge at P4 and P0 matches a real stage input
Ndout4_p DOUT4 DIN4 VREG VREG pmos_lvt nfin=20
* 20 fins lvt: same
Ndout4_n DOUT4 DIN4 VSS VSS nmos_lvt nfin=20
* 20 fins lvt: same
Ndout0_p DOUT0 DIN0 VREG VREG pmos_lvt nfin=20
* 20 fins lvt: same
Ndout0_n DOUT0 DIN0 VSS VSS nmos_lvt nfin=20

* dummy gate pairs
* Every tap carries its next stage plus two external gate pairs. LB copies the sampler clock,
* P5 and P7 the sampler data inputs, P4 and P0 a second phase-select input.
* 2 fins: one external input
Ndlb_p DLB LB VREG VREG pmos_rvt nfin=2
* 2 fins: same
Ndlb_n DLB LB VSS VSS nmos_rvt nfin=2
* 2 fins: same
Nd5_p D5 P5 VREG VREG pmos_rvt nfin=2
* 2 fins: same
Nd5_n D5 P5 VSS VSS nmos_rvt nfin=2
* 2 fins: same
Nd7_p D7 P7 VREG VREG pmos_rvt nfin=2
* 2 fins: same
Nd7_n D7 P7 VSS VSS nmos_rvt nfin=2
* 2 fins: same
Nd4_p D4 P4 VREG VREG pmos_rvt nfin=2
* 2 fins: same
Nd4_n D4 P4 VSS VSS nmos_rvt nfin=2
* 2 fins: same
Nd0_p D0 P0 VREG VREG pmos_rvt nfin=2
* 2 fins: same
Nd0_n D0 P0 VSS VSS nmos_rvt nfin=2

* wire estimates
Cw_DIN4 DIN4 VSS {cwire}
Cw_DIN0 DIN0 VSS {cwire}
Cw_DOUT4 DOUT4 VSS {cwire}
Cw_DOUT0 DOUT0 VSS {cwire}
Cw_DLB DLB VSS {cwire}
Cw_D5 D5 VSS {cwire}
Cw_D7 D7 VSS {cwire}
Cw_D4 D4 VSS {cwire}
Cw_D0 D0 VSS {cwire}

.ends dline
