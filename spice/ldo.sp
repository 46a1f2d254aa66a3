.subckt ldo VREF EN VREG VDD VSS

* enable
Ninvp ENB EN VDD VDD pmos_rvt nfin=1 $ 1 fin: static input
Ninvn ENB EN VSS VSS nmos_rvt nfin=1 $ 1 fin: static input
Nbsw BTOP ENB VDD VDD pmos_rvt nfin=2 $ 2 fins: drops about 150 mv at 30 ua (tt), in series with rbias
Ntoff NT ENB VSS VSS nmos_rvt nfin=1 $ 1 fin: holds the tail off when disabled
Npgoff PG EN VDD VDD pmos_rvt nfin=2 $ 2 fins: pass gate to vdd within a few ns

* bias
Rbias BTOP NB {4.4k*rfac}
Nbias NB NB VSS VSS nmos_rvt nfin=5 $ 5 fins: 30 ua reference

* the bias current follows vdd through rbias, and a tail that moves with the
* ripple stops the mirror from tracking vdd, so an rc keeps 100 MHz off the tail.
Rnt NB NT {100k*rfac}
Cnt NT VSS {1p*cfac}
Ntail TAIL NT VSS VSS nmos_rvt nfin=42 $ 42 fins: 250 ua keeps the pass gate pole well above the loop crossover

* ota
Ninm MIR VREG TAIL VSS nmos_slvt nfin=36 $ 36 fins: low vgs saturates the tail at the window bottom, a larger pair kicks vref
Ninp PG VREF TAIL VSS nmos_slvt nfin=36 $ 36 fins: matches ninm
Nmir MIR MIR VDD VDD pmos_slvt nfin=500 $ 500 fins: pass device current density near 0.5 ma, so light load has no offset
Nmirout PG MIR VDD VDD pmos_slvt nfin=500 $ 500 fins: matches nmir

* pass device
Npass VREG PG VDD VDD pmos_slvt nfin=2000 $ 2000 fins: sized for 3 ma with 130 mv across it at ss, the scaled line draws up to 6.2 ma

* without a clock the line and receiver draw only leakage instead of 2.8 to 7.3 mA, and the sink
* keeps the pass gate from having to sit within a saturation voltage of vdd
Nbleed VREG NT VSS VSS nmos_rvt nfin=100 $ 100 fins: 0.3 to 0.6 ma minimum load keeps the loop above 40 MHz

* decoupling
* the 3 ohm series resistor puts a zero near 300 MHz for phase margin, and
* the 20 pF without it holds vreg against the line current at the clock rate.
Cdec VREG DEC {180p*cfac}
Resr DEC VSS {3*rfac}
Cdir VREG VSS {20p*cfac}

* wire load
Cw_ENB ENB VSS {cwire}
Cw_BTOP BTOP VSS {cwire}
Cw_NB NB VSS {cwire}
Cw_NT NT VSS {cwire}
Cw_TAIL TAIL VSS {cwire}
Cw_MIR MIR VSS {cwire}
Cw_PG PG VSS {cwire}
Cw_VREG VREG VSS {cwire}
Cw_DEC DEC VSS {cwire}
.ends ldo
