.subckt rdac SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 SB16 FB0 FB1 FB2 FB3 FB4 FB5 FB6 FB7 FB8 EN VREF VDD VSS

* enable
Ninvp ENB EN VDD VDD pmos_rvt nfin=1 $ 1 fin: static input
Ninvn ENB EN VSS VSS nmos_rvt nfin=1 $ 1 fin: static input
Nbsw BTOP ENB VDD VDD pmos_rvt nfin=4 $ 4 fins: its drop only trims the tail current
Ntoff RT ENB VSS VSS nmos_rvt nfin=1 $ 1 fin: holds the tail off when disabled
Npgoff RG EN VDD VDD pmos_rvt nfin=2 $ 2 fins: turns the output device off when disabled
Nclamp T16 ENB VSS VSS nmos_rvt nfin=1 $ 1 fin: empties cfilt when disabled, leaks under 1 na

* window reference
* the amplifier balances an sram and an slvt device at equal current, so ra holds their gate-source
* difference (about 206 mv, set by the work functions) and w sits at that times (ra+rb)/ra, which
* follows neither vdd nor process. below 100 na a fin the difference falls by up to 20 mv at 105 c.
Rbias BTOP RB {14k*rfac}
Nbias RB RB VSS VSS nmos_rvt nfin=4 $ 4 fins: about 18 ua at tt through rbias and nbsw
Rrt RB RT {100k*rfac}
Crt RT VSS {1p*cfac}
Ntail TAIL RT VSS VSS nmos_rvt nfin=32 $ 32 fins: 8 times the bias, about 140 ua at tt, 70 na a fin in the pair
Nrs MIR W TAIL VSS nmos_sram nfin=1024 $ 1024 fins: 1.9 to 2.2 mv sigma at code 0 with nmir, 12-seed mismatch run
Nrf RG F TAIL VSS nmos_slvt nfin=1024 $ 1024 fins: matches nrs
Nmir MIR MIR VDD VDD pmos_slvt nfin=1024 $ 1024 fins: weak inversion weighs as much as the pair in the mismatch run, so equal size
Nmo RG MIR VDD VDD pmos_slvt nfin=1024 $ 1024 fins: matches nmir
Nout W RG VDD VDD pmos_slvt nfin=36 $ 36 fins: least corner spread of w, near the mirror's current density
Ra W F {146.1k*rfac}
Rb F VSS {253.9k*rfac}
* dominant pole of the two-stage loop
Ccomp W VSS {20p*cfac}

* reference filter
* 1.6 us nominal keeps tau above 1 us at ff, where r and c are both 20% low
Rfilt W T16 {11k*rfac}
Cfilt T16 VSS {150p*cfac}

* coarse string
* the string spans 0.76 to 0.96 of w, so the top code still reaches the 4 GHz delay at ss, 105 c
* with the regulator's load drop of about 23 mv at the scaled line's current
Rc15 T16 T15 {3.26k*rfac}
Rc14 T15 T14 {3.26k*rfac}
Rc13 T14 T13 {3.26k*rfac}
Rc12 T13 T12 {3.26k*rfac}
Rc11 T12 T11 {3.26k*rfac}
Rc10 T11 T10 {3.26k*rfac}
Rc9 T10 T9 {3.26k*rfac}
Rc8 T9 T8 {3.26k*rfac}
Rc7 T8 T7 {3.26k*rfac}
Rc6 T7 T6 {3.26k*rfac}
Rc5 T6 T5 {3.26k*rfac}
Rc4 T5 T4 {3.26k*rfac}
Rc3 T4 T3 {3.26k*rfac}
Rc2 T3 T2 {3.26k*rfac}
Rc1 T2 T1 {3.26k*rfac}
Rc0 T1 T0 {3.26k*rfac}
Rbot T0 VSS {203k*rfac}

* every switch couples vdd ripple into the string through its gate and bulk, so every coarse tap
* carries 300 fF (0.2 to 0.3 mV of vref ripple at 100 MHz on the first cut's string). the fine
* nodes carry none, because caps there left 16 to 20 ns tails after a segment boundary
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
Rf0 E N1 {21k*rfac}
Rf1 N1 N2 {21k*rfac}
Rf2 N2 N3 {21k*rfac}
Rf3 N3 N4 {21k*rfac}
Rf4 N4 N5 {21k*rfac}
Rf5 N5 N6 {21k*rfac}
Rf6 N6 N7 {21k*rfac}
Rf7 N7 O {21k*rfac}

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
Cw_BTOP BTOP VSS {cwire}
Cw_RB RB VSS {cwire}
Cw_RT RT VSS {cwire}
Cw_TAIL TAIL VSS {cwire}
Cw_MIR MIR VSS {cwire}
Cw_RG RG VSS {cwire}
Cw_W W VSS {cwire}
Cw_F F VSS {cwire}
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
