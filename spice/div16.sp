.subckt div16 CK RSTB CKDIV VDD VSS

* stage 1, on CK
Np1_1 U1 QB1 VDD VDD pmos_rvt nfin=2 $ 2 fins: precharges A within a 4 GHz half cycle at ss
Np2_1 A1 CK U1 VDD pmos_rvt nfin=2 $ 2 fins: same
Nn1_1 A1 QB1 VSS VSS nmos_rvt nfin=2 $ 2 fins: discharges A within a 4 GHz half cycle at ss
Np3_1 B1 CK VDD VDD pmos_rvt nfin=2 $ 2 fins: precharges B within a 4 GHz half cycle at ss
Nn2_1 B1 A1 V1 VSS nmos_rvt nfin=2 $ 2 fins: discharges B before QB evaluates
Nn3_1 V1 CK VSS VSS nmos_rvt nfin=2 $ 2 fins: same
Np4_1 QB1 B1 VDD VDD pmos_rvt nfin=2 $ 2 fins: raises QB and the feedback within the high phase
Npr_1 QB1 RSTB VDD VDD pmos_rvt nfin=1 $ 1 fin: asynchronous reset, holds QB high and CKDIV low while RSTB is low
Nn4_1 QB1 CK W1 VSS nmos_rvt nfin=3 $ 3 fins: three-high stack with the reset cut-off
Nn5_1 W1 B1 Z1 VSS nmos_rvt nfin=3 $ 3 fins: same
Nnr_1 Z1 RSTB VSS VSS nmos_rvt nfin=3 $ 3 fins: same
Nbp_1 C2 QB1 VDD VDD pmos_rvt nfin=2 $ 2 fins: static clock for stage 2, QB floats half a cycle
Nbn_1 C2 QB1 VSS VSS nmos_rvt nfin=2 $ 2 fins: same

* stage 2
Np1_2 U2 QB2 VDD VDD pmos_rvt nfin=2 $ as stage 1
Np2_2 A2 C2 U2 VDD pmos_rvt nfin=2 $ as stage 1
Nn1_2 A2 QB2 VSS VSS nmos_rvt nfin=2 $ as stage 1
Np3_2 B2 C2 VDD VDD pmos_rvt nfin=2 $ as stage 1
Nn2_2 B2 A2 V2 VSS nmos_rvt nfin=2 $ as stage 1
Nn3_2 V2 C2 VSS VSS nmos_rvt nfin=2 $ as stage 1
Np4_2 QB2 B2 VDD VDD pmos_rvt nfin=2 $ as stage 1
Npr_2 QB2 RSTB VDD VDD pmos_rvt nfin=1 $ as stage 1
Nn4_2 QB2 C2 W2 VSS nmos_rvt nfin=3 $ as stage 1
Nn5_2 W2 B2 Z2 VSS nmos_rvt nfin=3 $ as stage 1
Nnr_2 Z2 RSTB VSS VSS nmos_rvt nfin=3 $ as stage 1
Nbp_2 C3 QB2 VDD VDD pmos_rvt nfin=2 $ as stage 1
Nbn_2 C3 QB2 VSS VSS nmos_rvt nfin=2 $ as stage 1

* stage 3
Np1_3 U3 QB3 VDD VDD pmos_rvt nfin=2 $ as stage 1
Np2_3 A3 C3 U3 VDD pmos_rvt nfin=2 $ as stage 1
Nn1_3 A3 QB3 VSS VSS nmos_rvt nfin=2 $ as stage 1
Np3_3 B3 C3 VDD VDD pmos_rvt nfin=2 $ as stage 1
Nn2_3 B3 A3 V3 VSS nmos_rvt nfin=2 $ as stage 1
Nn3_3 V3 C3 VSS VSS nmos_rvt nfin=2 $ as stage 1
Np4_3 QB3 B3 VDD VDD pmos_rvt nfin=2 $ as stage 1
Npr_3 QB3 RSTB VDD VDD pmos_rvt nfin=1 $ as stage 1
Nn4_3 QB3 C3 W3 VSS nmos_rvt nfin=3 $ as stage 1
Nn5_3 W3 B3 Z3 VSS nmos_rvt nfin=3 $ as stage 1
Nnr_3 Z3 RSTB VSS VSS nmos_rvt nfin=3 $ as stage 1
Nbp_3 C4 QB3 VDD VDD pmos_rvt nfin=2 $ as stage 1
Nbn_3 C4 QB3 VSS VSS nmos_rvt nfin=2 $ as stage 1

* stage 4
Np1_4 U4 QB4 VDD VDD pmos_rvt nfin=2 $ as stage 1
Np2_4 A4 C4 U4 VDD pmos_rvt nfin=2 $ as stage 1
Nn1_4 A4 QB4 VSS VSS nmos_rvt nfin=2 $ as stage 1
Np3_4 B4 C4 VDD VDD pmos_rvt nfin=2 $ as stage 1
Nn2_4 B4 A4 V4 VSS nmos_rvt nfin=2 $ as stage 1
Nn3_4 V4 C4 VSS VSS nmos_rvt nfin=2 $ as stage 1
Np4_4 QB4 B4 VDD VDD pmos_rvt nfin=2 $ as stage 1
Npr_4 QB4 RSTB VDD VDD pmos_rvt nfin=1 $ as stage 1
Nn4_4 QB4 C4 W4 VSS nmos_rvt nfin=3 $ as stage 1
Nn5_4 W4 B4 Z4 VSS nmos_rvt nfin=3 $ as stage 1
Nnr_4 Z4 RSTB VSS VSS nmos_rvt nfin=3 $ as stage 1
Nbp_4 CKDIV QB4 VDD VDD pmos_rvt nfin=4 $ 4 fins: comparator clock and logic load
Nbn_4 CKDIV QB4 VSS VSS nmos_rvt nfin=4 $ 4 fins: same

Cw_U1 U1 VSS {cwire}
Cw_A1 A1 VSS {cwire}
Cw_V1 V1 VSS {cwire}
Cw_B1 B1 VSS {cwire}
Cw_QB1 QB1 VSS {cwire}
Cw_W1 W1 VSS {cwire}
Cw_Z1 Z1 VSS {cwire}
Cw_C2 C2 VSS {cwire}
Cw_U2 U2 VSS {cwire}
Cw_A2 A2 VSS {cwire}
Cw_V2 V2 VSS {cwire}
Cw_B2 B2 VSS {cwire}
Cw_QB2 QB2 VSS {cwire}
Cw_W2 W2 VSS {cwire}
Cw_Z2 Z2 VSS {cwire}
Cw_C3 C3 VSS {cwire}
Cw_U3 U3 VSS {cwire}
Cw_A3 A3 VSS {cwire}
Cw_V3 V3 VSS {cwire}
Cw_B3 B3 VSS {cwire}
Cw_QB3 QB3 VSS {cwire}
Cw_W3 W3 VSS {cwire}
Cw_Z3 Z3 VSS {cwire}
Cw_C4 C4 VSS {cwire}
Cw_U4 U4 VSS {cwire}
Cw_A4 A4 VSS {cwire}
Cw_V4 V4 VSS {cwire}
Cw_B4 B4 VSS {cwire}
Cw_QB4 QB4 VSS {cwire}
Cw_W4 W4 VSS {cwire}
Cw_Z4 Z4 VSS {cwire}
Cw_CKDIV CKDIV VSS {cwire}
.ends
