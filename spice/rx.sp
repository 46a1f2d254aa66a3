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
* the coupling capacitors pass to the first stage as a timing shift. The settled CK delay still
* moves by about 0.022 ps/mV of VDDP at ss, so 12 pF holds the filter's time constant near 4.3 ns
* at ss, close to half a period of a 100 MHz ripple.
Rfilt VDD VDDP {250*rfac}
Cfilt VDDP VSS {12p*cfac}

* coupling to the vreg stage
* Both inputs are biased from a shorted replica inverter rather than from their own outputs.
* Self-bias settles where the output's mean equals the threshold, which skews the duty cycle by
* the inverter's own p/n imbalance.
* 24 fF: scaled with the first stage, so that the coupled swing at XP keeps its size
Ccp OUTP XP {24f*cfac}
Ccn OUTN XN {24f*cfac}
Rbp XP TRIP {10k*rfac}
Rbn XN TRIP {10k*rfac}
* 24 fins lvt: a copy of a first-stage inverter, so that its threshold mismatches the stage's no
* more than the stage's own
Ntrip_p TRIP TRIP VREG VREG pmos_lvt nfin=24
Ntrip_n TRIP TRIP VSS VSS nmos_lvt nfin=24

* vreg first stage
* 24 fins lvt: a threshold offset here shifts both edges of one clock half, so it is sized for the
* duty error in the spacing bench mismatch run at tt (seeds 1 to 12). 8 fins gave a duty sigma near
* 6 ps at the line's input, 24 fins 1.8 ps, inside the duty trim's range.
Nyp_p YP XP VREG VREG pmos_lvt nfin=24
Nyp_n YP XP VSS VSS nmos_lvt nfin=24
Nyn_p YN XN VREG VREG pmos_lvt nfin=24
Nyn_n YN XN VSS VSS nmos_lvt nfin=24

* first-stage keepers
* 12 fins lvt: light coupling only, half the first stage, because more adds hysteresis that
* turns common-mode steps into timing
Nkyp_p YP YN VREG VREG pmos_lvt nfin=12
Nkyp_n YP YN VSS VSS nmos_lvt nfin=12
Nkyn_p YN YP VREG VREG pmos_lvt nfin=12
Nkyn_n YN YP VSS VSS nmos_lvt nfin=12

* vreg drivers
* 48 fins lvt: 15 ps edge into the line's input stage and the duty trim's legs at VREG 0.42 V
Nck_p CK YP VREG VREG pmos_lvt nfin=48
Nck_n CK YP VSS VSS nmos_lvt nfin=48
Nckb_p CKB YN VREG VREG pmos_lvt nfin=48
Nckb_n CKB YN VSS VSS nmos_lvt nfin=48

* output keepers
* 24 fins lvt: half the driver, so CK and CKB edges are each the average of both halves and the
* single-ended duty error of the coupled inputs cancels
Nkp_p CK CKB VREG VREG pmos_lvt nfin=24
Nkp_n CK CKB VSS VSS nmos_lvt nfin=24
Nkn_p CKB CK VREG VREG pmos_lvt nfin=24
Nkn_n CKB CK VSS VSS nmos_lvt nfin=24

* coupling to the vdd stage
Cdp OUTP DXP {8f*cfac}
Cdn OUTN DXN {8f*cfac}
Rdp DXP DYP {400k*rfac}
Rdn DXN DYN {400k*rfac}

* vdd first stage, the OUTN half is a dummy
* 2 fins: a light load, the same on both pair outputs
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
