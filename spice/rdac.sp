.subckt rdac SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 SB16 FB0 FB1 FB2 FB3 FB4 FB5 FB6 FB7 FB8 EN VREF VDD VSS

* enable
Ninvp ENB EN VDD VDD pmos_rvt nfin=1 $ 1 fin: static input
Ninvn ENB EN VSS VSS nmos_rvt nfin=1 $ 1 fin: static input
Nen SUP ENB VDD VDD pmos_rvt nfin=8 $ 8 fins: about 500 ohm, small against rfilt
Nclamp T16 ENB VSS VSS nmos_rvt nfin=1 $ 1 fin: empties cfilt when disabled, leaks under 1 na

* reference filter
Rfilt SUP T16 {40k*rfac}
Cfilt T16 VSS {50p*cfac}

* coarse string
Rc15 T16 T15 {2.5k*rfac}
Rc14 T15 T14 {2.5k*rfac}
Rc13 T14 T13 {2.5k*rfac}
Rc12 T13 T12 {2.5k*rfac}
Rc11 T12 T11 {2.5k*rfac}
Rc10 T11 T10 {2.5k*rfac}
Rc9 T10 T9 {2.5k*rfac}
Rc8 T9 T8 {2.5k*rfac}
Rc7 T8 T7 {2.5k*rfac}
Rc6 T7 T6 {2.5k*rfac}
Rc5 T6 T5 {2.5k*rfac}
Rc4 T5 T4 {2.5k*rfac}
Rc3 T4 T3 {2.5k*rfac}
Rc2 T3 T2 {2.5k*rfac}
Rc1 T2 T1 {2.5k*rfac}
Rc0 T1 T0 {2.5k*rfac}
Rbot T0 VSS {120k*rfac}

* every switch couples vdd ripple into the string through its gate and
* bulk. caps on the taps keep vref ripple near 0.2 mV at 100 MHz. fine
* nodes carry no cap, because a bus jump would then kick the taps for 10 ns.
Ct0 T0 VSS {300f*cfac}
Ct1 T1 VSS {300f*cfac}
Ct2 T2 VSS {300f*cfac}
Ct3 T3 VSS {300f*cfac}
Ct4 T4 VSS {300f*cfac}
Ct5 T5 VSS {300f*cfac}
Ct6 T6 VSS {300f*cfac}
Ct7 T7 VSS {300f*cfac}
Ct8 T8 VSS {300f*cfac}
Ct9 T9 VSS {300f*cfac}
Ct10 T10 VSS {300f*cfac}
Ct11 T11 VSS {300f*cfac}
Ct12 T12 VSS {300f*cfac}
Ct13 T13 VSS {300f*cfac}
Ct14 T14 VSS {300f*cfac}
Ct15 T15 VSS {300f*cfac}

* coarse switches
Nsb0 E SB0 T0 VDD pmos_lvt nfin=16 $ 16 fins: ron well under rf/160 at the window bottom
Nsb1 O SB1 T1 VDD pmos_lvt nfin=16 $ 16 fins: ron well under rf/160 at the window bottom
Nsb2 E SB2 T2 VDD pmos_lvt nfin=16 $ 16 fins: ron well under rf/160 at the window bottom
Nsb3 O SB3 T3 VDD pmos_lvt nfin=16 $ 16 fins: ron well under rf/160 at the window bottom
Nsb4 E SB4 T4 VDD pmos_lvt nfin=16 $ 16 fins: ron well under rf/160 at the window bottom
Nsb5 O SB5 T5 VDD pmos_lvt nfin=16 $ 16 fins: ron well under rf/160 at the window bottom
Nsb6 E SB6 T6 VDD pmos_lvt nfin=16 $ 16 fins: ron well under rf/160 at the window bottom
Nsb7 O SB7 T7 VDD pmos_lvt nfin=16 $ 16 fins: ron well under rf/160 at the window bottom
Nsb8 E SB8 T8 VDD pmos_lvt nfin=16 $ 16 fins: ron well under rf/160 at the window bottom
Nsb9 O SB9 T9 VDD pmos_lvt nfin=16 $ 16 fins: ron well under rf/160 at the window bottom
Nsb10 E SB10 T10 VDD pmos_lvt nfin=16 $ 16 fins: ron well under rf/160 at the window bottom
Nsb11 O SB11 T11 VDD pmos_lvt nfin=16 $ 16 fins: ron well under rf/160 at the window bottom
Nsb12 E SB12 T12 VDD pmos_lvt nfin=16 $ 16 fins: ron well under rf/160 at the window bottom
Nsb13 O SB13 T13 VDD pmos_lvt nfin=16 $ 16 fins: ron well under rf/160 at the window bottom
Nsb14 E SB14 T14 VDD pmos_lvt nfin=16 $ 16 fins: ron well under rf/160 at the window bottom
Nsb15 O SB15 T15 VDD pmos_lvt nfin=16 $ 16 fins: ron well under rf/160 at the window bottom
Nsb16 E SB16 T16 VDD pmos_lvt nfin=16 $ 16 fins: ron well under rf/160 at the window bottom

* fine string
Rf0 E N1 {16k*rfac}
Rf1 N1 N2 {16k*rfac}
Rf2 N2 N3 {16k*rfac}
Rf3 N3 N4 {16k*rfac}
Rf4 N4 N5 {16k*rfac}
Rf5 N5 N6 {16k*rfac}
Rf6 N6 N7 {16k*rfac}
Rf7 N7 O {16k*rfac}

* fine switches
Nfb0 VREF FB0 E VDD pmos_lvt nfin=2 $ 2 fins: no dc current, sets only the settling
Nfb1 VREF FB1 N1 VDD pmos_lvt nfin=2 $ 2 fins: no dc current, sets only the settling
Nfb2 VREF FB2 N2 VDD pmos_lvt nfin=2 $ 2 fins: no dc current, sets only the settling
Nfb3 VREF FB3 N3 VDD pmos_lvt nfin=2 $ 2 fins: no dc current, sets only the settling
Nfb4 VREF FB4 N4 VDD pmos_lvt nfin=2 $ 2 fins: no dc current, sets only the settling
Nfb5 VREF FB5 N5 VDD pmos_lvt nfin=2 $ 2 fins: no dc current, sets only the settling
Nfb6 VREF FB6 N6 VDD pmos_lvt nfin=2 $ 2 fins: no dc current, sets only the settling
Nfb7 VREF FB7 N7 VDD pmos_lvt nfin=2 $ 2 fins: no dc current, sets only the settling
Nfb8 VREF FB8 O VDD pmos_lvt nfin=2 $ 2 fins: no dc current, sets only the settling

* the fine string and vref are islands until a switch conducts, which makes
* the first operating point iteration singular at ff cold. 1 gohm to the
* string middle holds them at a cost of a few uv.
Rkeep VREF T8 {1g*rfac}
Rhold N4 T8 {1g*rfac}

* wire load
Cw_ENB ENB VSS {cwire}
Cw_SUP SUP VSS {cwire}
Cw_T0 T0 VSS {cwire}
Cw_T1 T1 VSS {cwire}
Cw_T2 T2 VSS {cwire}
Cw_T3 T3 VSS {cwire}
Cw_T4 T4 VSS {cwire}
Cw_T5 T5 VSS {cwire}
Cw_T6 T6 VSS {cwire}
Cw_T7 T7 VSS {cwire}
Cw_T8 T8 VSS {cwire}
Cw_T9 T9 VSS {cwire}
Cw_T10 T10 VSS {cwire}
Cw_T11 T11 VSS {cwire}
Cw_T12 T12 VSS {cwire}
Cw_T13 T13 VSS {cwire}
Cw_T14 T14 VSS {cwire}
Cw_T15 T15 VSS {cwire}
Cw_T16 T16 VSS {cwire}
Cw_E E VSS {cwire}
Cw_N1 N1 VSS {cwire}
Cw_N2 N2 VSS {cwire}
Cw_N3 N3 VSS {cwire}
Cw_N4 N4 VSS {cwire}
Cw_N5 N5 VSS {cwire}
Cw_N6 N6 VSS {cwire}
Cw_N7 N7 VSS {cwire}
Cw_O O VSS {cwire}
Cw_VREF VREF VSS {cwire}
.ends rdac
