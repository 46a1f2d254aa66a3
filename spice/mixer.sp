.subckt mixer L LB RF RFB TMODE OUTP OUTN VREG VSS

* lo buffer
* 2 fins rvt: the standard gate load of a tap, here behind a selector switch
NLIA LA L VSS VSS nmos_rvt nfin=2
NLIAP LA L VREG VREG pmos_rvt nfin=2
NLIB LAB LB VSS VSS nmos_rvt nfin=2
NLIBP LAB LB VREG VREG pmos_rvt nfin=2
* 6 fins a stack: 13 ps edges (10 to 90 percent) on the switch gates at VREG 0.5 V
* The enable devices are always on here, so the lo path matches the rf path device for device.
NLOEN LON VREG VSS VSS nmos_lvt nfin=6
NLON LO LA LON VSS nmos_lvt nfin=6
NLOP LO LA LOP VREG pmos_lvt nfin=6
NLOEP LOP VSS VREG VREG pmos_lvt nfin=6
NLBEN LBN VREG VSS VSS nmos_lvt nfin=6
NLBN LOB LAB LBN VSS nmos_lvt nfin=6
NLBP LOB LAB LBP VREG pmos_lvt nfin=6
NLBEP LBP VSS VREG VREG pmos_lvt nfin=6

* rf buffer, tri-stated in test mode
* same sizes as the lo buffer
NRIA RA RF VSS VSS nmos_rvt nfin=2
NRIAP RA RF VREG VREG pmos_rvt nfin=2
NRIB RAB RFB VSS VSS nmos_rvt nfin=2
NRIBP RAB RFB VREG VREG pmos_rvt nfin=2
NRFEN RFN TMB VSS VSS nmos_lvt nfin=6
NRFN RD RA RFN VSS nmos_lvt nfin=6
NRFP RD RA RFP VREG pmos_lvt nfin=6
NRFEP RFP TMODE VREG VREG pmos_lvt nfin=6
NRBEN RBN TMB VSS VSS nmos_lvt nfin=6
NRBN RDB RAB RBN VSS nmos_lvt nfin=6
NRBP RDB RAB RBP VREG pmos_lvt nfin=6
NRBEP RBP TMODE VREG VREG pmos_lvt nfin=6

* switching quad
* 4 fins slvt: about 1.5 kohm at VREG 0.5 V, small against the filter input resistor
NS1N OUTP LO RD VSS nmos_slvt nfin=4
NS1P OUTP LOB RD VREG pmos_slvt nfin=4
NS2N OUTP LOB RDB VSS nmos_slvt nfin=4
NS2P OUTP LO RDB VREG pmos_slvt nfin=4
NS3N OUTN LO RDB VSS nmos_slvt nfin=4
NS3P OUTN LOB RDB VREG pmos_slvt nfin=4
NS4N OUTN LOB RD VSS nmos_slvt nfin=4
NS4P OUTN LO RD VREG pmos_slvt nfin=4

* rf buffer load trim
* LO and LOB drive switch gates while RD and RDB drive switch channels, which load less. A dummy
* inverter on each rf output slows the rf path toward the lo path. Its size is set from the null
* of the detector testbench, not from the buffer delays alone, because switch timing also moves it.
* 8 fins slvt: null near quadrature at tt without the selector, 0.79 ps late with it, which the
* swap trim removes
NDRN DRD RD VSS VSS nmos_slvt nfin=8
NDRP DRD RD VREG VREG pmos_slvt nfin=8
NDBN DRDB RDB VSS VSS nmos_slvt nfin=8
NDBP DRDB RDB VREG VREG pmos_slvt nfin=8

* test mode control
* 1 fin: static
NTMN TMB TMODE VSS VSS nmos_rvt nfin=1
NTMP TMB TMODE VREG VREG pmos_rvt nfin=1
NTRN TMR TMB VSS VSS nmos_rvt nfin=1
NTRP TMR TMB VREG VREG pmos_rvt nfin=1

* rf short and mid-rail hold
* 2 fins lvt: short of RD to RDB, well below the hold devices in resistance
NSHN RD TMR RDB VSS nmos_lvt nfin=2
NSHP RD TMB RDB VREG pmos_lvt nfin=2
* 1 fin rvt: both gates swing the full VREG, so the pull-up and pull-down are near equal
NHAN RD TMR VSS VSS nmos_rvt nfin=1
NHAP RD TMB VREG VREG pmos_rvt nfin=1
NHBN RDB TMR VSS VSS nmos_rvt nfin=1
NHBP RDB TMB VREG VREG pmos_rvt nfin=1

Cw_la LA VSS {cwire}
Cw_lab LAB VSS {cwire}
Cw_lon LON VSS {cwire}
Cw_lop LOP VSS {cwire}
Cw_lbn LBN VSS {cwire}
Cw_lbp LBP VSS {cwire}
Cw_lo LO VSS {cwire}
Cw_lob LOB VSS {cwire}
Cw_ra RA VSS {cwire}
Cw_rab RAB VSS {cwire}
Cw_rfn RFN VSS {cwire}
Cw_rfp RFP VSS {cwire}
Cw_rbn RBN VSS {cwire}
Cw_rbp RBP VSS {cwire}
Cw_rd RD VSS {cwire}
Cw_rdb RDB VSS {cwire}
Cw_drd DRD VSS {cwire}
Cw_drdb DRDB VSS {cwire}
Cw_tmb TMB VSS {cwire}
Cw_tmr TMR VSS {cwire}
Cw_outp OUTP VSS {cwire}
Cw_outn OUTN VSS {cwire}
.ends
