.subckt mixer L LB RF RFB TMODE OUTP OUTN VREG VSS

* lo buffer
* 16 fins rvt: these four inverters set the timing offset that the swap trim takes out, 0.8 to
* 0.9 ps sigma over the detector mismatch run's draws against 2.3 ps with 2 fins. A draw keeps a
* tenth to a quarter of its offset after the trim, because the two port configurations' slopes
* differ along the supply path. Every tap carries two of them through the selector, and the line's
* fixed loads give the added 56 fins back.
NLIA LA L VSS VSS nmos_rvt nfin=16
NLIAP LA L VREG VREG pmos_rvt nfin=16
NLIB LAB LB VSS VSS nmos_rvt nfin=16
NLIBP LAB LB VREG VREG pmos_rvt nfin=16
* 24 fins a stack, a fanout of 1.5 on the input inverter. The lighter that load, the more the
* inverter's delay follows the tap's own edge: the whole IP's normal null sat 1.3, 1.0 and 0.3 ps
* from the detector bench's with 12, 24 and 48-fin stacks (tt), while the mismatch run's residual
* figures were lowest at 24. 19 ps edges (10 to 90 percent) on the quad's gates at VREG 0.45 V, tt.
* The enable devices are always on here, so the lo path matches the rf path device for device.
NLOEN LON VREG VSS VSS nmos_lvt nfin=24
NLON LO LA LON VSS nmos_lvt nfin=24
NLOP LO LA LOP VREG pmos_lvt nfin=24
NLOEP LOP VSS VREG VREG pmos_lvt nfin=24
NLBEN LBN VREG VSS VSS nmos_lvt nfin=24
NLBN LOB LAB LBN VSS nmos_lvt nfin=24
NLBP LOB LAB LBP VREG pmos_lvt nfin=24
NLBEP LBP VSS VREG VREG pmos_lvt nfin=24

* rf buffer, tri-stated in test mode
* same sizes as the lo buffer
NRIA RA RF VSS VSS nmos_rvt nfin=16
NRIAP RA RF VREG VREG pmos_rvt nfin=16
NRIB RAB RFB VSS VSS nmos_rvt nfin=16
NRIBP RAB RFB VREG VREG pmos_rvt nfin=16
NRFEN RFN TMB VSS VSS nmos_lvt nfin=24
NRFN RD RA RFN VSS nmos_lvt nfin=24
NRFP RD RA RFP VREG pmos_lvt nfin=24
NRFEP RFP TMODE VREG VREG pmos_lvt nfin=24
NRBEN RBN TMB VSS VSS nmos_lvt nfin=24
NRBN RDB RAB RBN VSS nmos_lvt nfin=24
NRBP RDB RAB RBP VREG pmos_lvt nfin=24
NRBEP RBP TMODE VREG VREG pmos_lvt nfin=24

* switching quad
* 16 fins slvt: a switch's threshold moves the mean of the normal and swapped nulls, which the swap
* trim leaves, by up to 0.15 ps a sigma at 4 fins (the pmos side, near the filter's common mode of
* 0.19 V) and 0.03 ps at 16. rvt switches read the two slopes alike along the supply path but
* doubled that mean's sigma.
NS1N OUTP LO RD VSS nmos_slvt nfin=16
NS1P OUTP LOB RD VREG pmos_slvt nfin=16
NS2N OUTP LOB RDB VSS nmos_slvt nfin=16
NS2P OUTP LO RDB VREG pmos_slvt nfin=16
NS3N OUTN LO RDB VSS nmos_slvt nfin=16
NS3P OUTN LOB RDB VREG pmos_slvt nfin=16
NS4N OUTN LOB RD VSS nmos_slvt nfin=16
NS4P OUTN LO RD VREG pmos_slvt nfin=16

* rf buffer load trim
* LO and LOB drive switch gates while RD and RDB drive switch channels, which load less. A dummy
* inverter on each rf output slows the rf path toward the lo path. Its size is set from the null
* of the detector testbench, not from the buffer delays alone, because switch timing also moves it.
* 19 fins slvt: with the selector the normal and swapped nulls sit +0.35 and -0.23 ps from
* quadrature at tt, +0.13 and +0.08 at ss and +0.75 and -0.53 at ff (model bench), so the swap
* search starts within two codes of the offset trim. Band search reads the normal null before the
* swap trim: with 22 fins it sat 0.48 ps early at ss, and the model then missed band 0 at 4 GHz,
* whose fast margin at ss, 105 C is under 1 ps.
NDRN DRD RD VSS VSS nmos_slvt nfin=19
NDRP DRD RD VREG VREG pmos_slvt nfin=19
NDBN DRDB RDB VSS VSS nmos_slvt nfin=19
NDBP DRDB RDB VREG VREG pmos_slvt nfin=19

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
