.subckt rx CKIN_P CKIN_N CK CKB CKD VDD VREG VSS

* input pair
* 8 fins slvt: switches fully on 0.3 V per leg with the tail near 0.1 V
Npin OUTN CKIN_P TAIL VSS nmos_slvt nfin=8
* 8 fins slvt: same as its partner
Nnin OUTP CKIN_N TAIL VSS nmos_slvt nfin=8
Rtail TAIL VSS {600*rfac}
Rloadp VDDP OUTP {1.3k*rfac}
Rloadn VDDP OUTN {1.3k*rfac}

* load supply filter
* The loads hang from a filtered supply because a VDD step moves the pair's common mode, which
* the coupling capacitors pass to the first stage as a timing shift.
Rfilt VDD VDDP {250*rfac}
Cfilt VDDP VSS {8p*cfac}

* coupling to the vreg stage
* Both inputs are biased from a shorted replica inverter rather than from their own outputs.
* Self-bias settles where the output's mean equals the threshold, which skews the duty cycle by
* the inverter's own p/n imbalance.
Ccp OUTP XP {8f*cfac}
Ccn OUTN XN {8f*cfac}
Rbp XP TRIP {30k*rfac}
Rbn XN TRIP {30k*rfac}
* 1 fin lvt: half of a first-stage inverter, same ratio
Ntrip_p TRIP TRIP VREG VREG pmos_lvt nfin=1
* 1 fin lvt: same
Ntrip_n TRIP TRIP VSS VSS nmos_lvt nfin=1

* vreg first stage
* 2 fins lvt: gain at VREG 0.42 V with 8 fF coupling
Nyp_p YP XP VREG VREG pmos_lvt nfin=2
* 2 fins lvt: same
Nyp_n YP XP VSS VSS nmos_lvt nfin=2
* 2 fins lvt: same
Nyn_p YN XN VREG VREG pmos_lvt nfin=2
* 2 fins lvt: same
Nyn_n YN XN VSS VSS nmos_lvt nfin=2

* first-stage keepers
* 1 fin lvt: light coupling only, because 2 fins add hysteresis that turns common-mode steps
* into timing
Nkyp_p YP YN VREG VREG pmos_lvt nfin=1
* 1 fin lvt: same
Nkyp_n YP YN VSS VSS nmos_lvt nfin=1
* 1 fin lvt: same
Nkyn_p YN YP VREG VREG pmos_lvt nfin=1
* 1 fin lvt: same
Nkyn_n YN YP VSS VSS nmos_lvt nfin=1

* vreg drivers
* 4 fins lvt: 15 ps edge into the input stage at VREG 0.42 V
Nck_p CK YP VREG VREG pmos_lvt nfin=4
* 4 fins lvt: same
Nck_n CK YP VSS VSS nmos_lvt nfin=4
* 4 fins lvt: same
Nckb_p CKB YN VREG VREG pmos_lvt nfin=4
* 4 fins lvt: same
Nckb_n CKB YN VSS VSS nmos_lvt nfin=4

* output keepers
* 2 fins lvt: half the driver, so CK and CKB edges are each the average of both halves and the
* single-ended duty error of the coupled inputs cancels
Nkp_p CK CKB VREG VREG pmos_lvt nfin=2
* 2 fins lvt: same
Nkp_n CK CKB VSS VSS nmos_lvt nfin=2
* 2 fins lvt: same
Nkn_p CKB CK VREG VREG pmos_lvt nfin=2
* 2 fins lvt: same
Nkn_n CKB CK VSS VSS nmos_lvt nfin=2

* coupling to the vdd stage
Cdp OUTP DXP {8f*cfac}
Cdn OUTN DXN {8f*cfac}
Rdp DXP DYP {400k*rfac}
Rdn DXN DYN {400k*rfac}

* vdd first stage, the OUTN half is a dummy
* 2 fins: matches the vreg stage load on the pair
Ndp_p DYP DXP VDD VDD pmos_rvt nfin=2
* 2 fins: same
Ndp_n DYP DXP VSS VSS nmos_rvt nfin=2
* 2 fins: same
Ndn_p DYN DXN VDD VDD pmos_rvt nfin=2
* 2 fins: same
Ndn_n DYN DXN VSS VSS nmos_rvt nfin=2

* vdd driver and its dummy
* 3 fins: drives the divider's first clock gates
Nckd_p CKD DYP VDD VDD pmos_rvt nfin=3
* 3 fins: same
Nckd_n CKD DYP VSS VSS nmos_rvt nfin=3
* 3 fins: loads DYN as CKD's driver loads DYP
Ndum_p DZ DYN VDD VDD pmos_rvt nfin=3
* 3 fins: same
Ndum_n DZ DYN VSS VSS nmos_rvt nfin=3

Cw_TAIL TAIL VSS {cwire}
Cw_VDDP VDDP VSS {cwire}
Cw_OUTP OUTP VSS {cwire}
Cw_OUTN OUTN VSS {cwire}
Cw_XP XP VSS {cwire}
Cw_XN XN VSS {cwire}
Cw_TRIP TRIP VSS {cwire}
Cw_YP YP VSS {cwire}
Cw_YN YN VSS {cwire}
Cw_CK CK VSS {cwire}
Cw_CKB CKB VSS {cwire}
Cw_DXP DXP VSS {cwire}
Cw_DXN DXN VSS {cwire}
Cw_DYP DYP VSS {cwire}
Cw_DYN DYN VSS {cwire}
Cw_CKD CKD VSS {cwire}
Cw_DZ DZ VSS {cwire}
.ends
