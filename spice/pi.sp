.subckt pi P0 P1 P2 P3 P4 P5 P6 P7 PA0 PA1 PA2 PA3 PAB0 PAB1 PAB2 PAB3 PB0 PB1 PB2 PB3
+ PBB0 PBB1 PBB2 PBB3 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 WB0 WB1 WB2
+ WB3 WB4 WB5 WB6 WB7 WB8 WB9 WB10 WB11 WB12 WB13 WB14 WB15 OUT VREG VSS

* every select reads the complement of its tap (P4 for PA0) because the two-stage bus buffer
* adds an inversion, so OUT rises on the falling edge of that complement

* bus A select
* 2 fins rvt: the one gate pair every tap sees
Na0pu xa0 P4 VREG VREG pmos_rvt nfin=2
* 4 fins lvt: the enable adds little to the 2-fin data device
Na0pe SELA PAB0 xa0 VREG pmos_lvt nfin=4
* 4 fins lvt: as the pmos enable
Na0ne SELA PA0 ya0 VSS nmos_lvt nfin=4
* 2 fins rvt: the one gate pair every tap sees
Na0nd ya0 P4 VSS VSS nmos_rvt nfin=2
* 2 fins rvt: the one gate pair every tap sees
Na1pu xa1 P6 VREG VREG pmos_rvt nfin=2
* 4 fins lvt: the enable adds little to the 2-fin data device
Na1pe SELA PAB1 xa1 VREG pmos_lvt nfin=4
* 4 fins lvt: as the pmos enable
Na1ne SELA PA1 ya1 VSS nmos_lvt nfin=4
* 2 fins rvt: the one gate pair every tap sees
Na1nd ya1 P6 VSS VSS nmos_rvt nfin=2
* 2 fins rvt: the one gate pair every tap sees
Na2pu xa2 P0 VREG VREG pmos_rvt nfin=2
* 4 fins lvt: the enable adds little to the 2-fin data device
Na2pe SELA PAB2 xa2 VREG pmos_lvt nfin=4
* 4 fins lvt: as the pmos enable
Na2ne SELA PA2 ya2 VSS nmos_lvt nfin=4
* 2 fins rvt: the one gate pair every tap sees
Na2nd ya2 P0 VSS VSS nmos_rvt nfin=2
* 2 fins rvt: the one gate pair every tap sees
Na3pu xa3 P2 VREG VREG pmos_rvt nfin=2
* 4 fins lvt: the enable adds little to the 2-fin data device
Na3pe SELA PAB3 xa3 VREG pmos_lvt nfin=4
* 4 fins lvt: as the pmos enable
Na3ne SELA PA3 ya3 VSS nmos_lvt nfin=4
* 2 fins rvt: the one gate pair every tap sees
Na3nd ya3 P2 VSS VSS nmos_rvt nfin=2

* bus B select
* 2 fins rvt: the one gate pair every tap sees
Nb0pu xb0 P5 VREG VREG pmos_rvt nfin=2
* 4 fins lvt: the enable adds little to the 2-fin data device
Nb0pe SELB PBB0 xb0 VREG pmos_lvt nfin=4
* 4 fins lvt: as the pmos enable
Nb0ne SELB PB0 yb0 VSS nmos_lvt nfin=4
* 2 fins rvt: the one gate pair every tap sees
Nb0nd yb0 P5 VSS VSS nmos_rvt nfin=2
* 2 fins rvt: the one gate pair every tap sees
Nb1pu xb1 P7 VREG VREG pmos_rvt nfin=2
* 4 fins lvt: the enable adds little to the 2-fin data device
Nb1pe SELB PBB1 xb1 VREG pmos_lvt nfin=4
* 4 fins lvt: as the pmos enable
Nb1ne SELB PB1 yb1 VSS nmos_lvt nfin=4
* 2 fins rvt: the one gate pair every tap sees
Nb1nd yb1 P7 VSS VSS nmos_rvt nfin=2
* 2 fins rvt: the one gate pair every tap sees
Nb2pu xb2 P1 VREG VREG pmos_rvt nfin=2
* 4 fins lvt: the enable adds little to the 2-fin data device
Nb2pe SELB PBB2 xb2 VREG pmos_lvt nfin=4
* 4 fins lvt: as the pmos enable
Nb2ne SELB PB2 yb2 VSS nmos_lvt nfin=4
* 2 fins rvt: the one gate pair every tap sees
Nb2nd yb2 P1 VSS VSS nmos_rvt nfin=2
* 2 fins rvt: the one gate pair every tap sees
Nb3pu xb3 P3 VREG VREG pmos_rvt nfin=2
* 4 fins lvt: the enable adds little to the 2-fin data device
Nb3pe SELB PBB3 xb3 VREG pmos_lvt nfin=4
* 4 fins lvt: as the pmos enable
Nb3ne SELB PB3 yb3 VSS nmos_lvt nfin=4
* 2 fins rvt: the one gate pair every tap sees
Nb3nd yb3 P3 VSS VSS nmos_rvt nfin=2

* bus buffers
* 12 fins lvt: tapers the 2-fin select drive up to the 64-fin stage
Nmap MIDA SELA VREG VREG pmos_lvt nfin=12
* 12 fins lvt: as the pull-up
Nman MIDA SELA VSS VSS nmos_lvt nfin=12
* 64 fins slvt: each slice switched onto the bus adds 0.2 ps at ss, against 3 ps at tt with 4 fins rvt
Nbap BUSA MIDA VREG VREG pmos_slvt nfin=64
* 64 fins slvt: as the pull-up
Nban BUSA MIDA VSS VSS nmos_slvt nfin=64
* 12 fins lvt: tapers the 2-fin select drive up to the 64-fin stage
Nmbp MIDB SELB VREG VREG pmos_lvt nfin=12
* 12 fins lvt: as the pull-up
Nmbn MIDB SELB VSS VSS nmos_lvt nfin=12
* 64 fins slvt: each slice switched onto the bus adds 0.2 ps at ss, against 3 ps at tt with 4 fins rvt
Nbbp BUSB MIDB VREG VREG pmos_slvt nfin=64
* 64 fins slvt: as the pull-up
Nbbn BUSB MIDB VSS VSS nmos_slvt nfin=64

* slices
xs0 BUSA BUSB W0 WB0 MIX VREG VSS pislice
xs1 BUSA BUSB W1 WB1 MIX VREG VSS pislice
xs2 BUSA BUSB W2 WB2 MIX VREG VSS pislice
xs3 BUSA BUSB W3 WB3 MIX VREG VSS pislice
xs4 BUSA BUSB W4 WB4 MIX VREG VSS pislice
xs5 BUSA BUSB W5 WB5 MIX VREG VSS pislice
xs6 BUSA BUSB W6 WB6 MIX VREG VSS pislice
xs7 BUSA BUSB W7 WB7 MIX VREG VSS pislice
xs8 BUSA BUSB W8 WB8 MIX VREG VSS pislice
xs9 BUSA BUSB W9 WB9 MIX VREG VSS pislice
xs10 BUSA BUSB W10 WB10 MIX VREG VSS pislice
xs11 BUSA BUSB W11 WB11 MIX VREG VSS pislice
xs12 BUSA BUSB W12 WB12 MIX VREG VSS pislice
xs13 BUSA BUSB W13 WB13 MIX VREG VSS pislice
xs14 BUSA BUSB W14 WB14 MIX VREG VSS pislice
xs15 BUSA BUSB W15 WB15 MIX VREG VSS pislice

* mixing node
* 36 fF slows the mixing edge past the tap spacing: 20 fF left 3.0 ps of INL at ff, 10 fF 4.1 ps,
* and 30 fF 2.57 ps once the line was scaled for matching and its taps got faster edges
CMIX MIX VSS {36f*cfac}

* output
* 2 fins lvt: switches at the window bottom at ss, where rvt gave no output at VREG 0.41 V
Nop OUT MIX VREG VREG pmos_lvt nfin=2
* 2 fins lvt: as the pull-up
Non OUT MIX VSS VSS nmos_lvt nfin=2

Cw_SELA SELA VSS {cwire}
Cw_SELB SELB VSS {cwire}
Cw_MIDA MIDA VSS {cwire}
Cw_MIDB MIDB VSS {cwire}
Cw_BUSA BUSA VSS {cwire}
Cw_BUSB BUSB VSS {cwire}
Cw_MIX MIX VSS {cwire}
Cw_OUT OUT VSS {cwire}
Cw_xa0 xa0 VSS {cwire}
Cw_ya0 ya0 VSS {cwire}
Cw_xa1 xa1 VSS {cwire}
Cw_ya1 ya1 VSS {cwire}
Cw_xa2 xa2 VSS {cwire}
Cw_ya2 ya2 VSS {cwire}
Cw_xa3 xa3 VSS {cwire}
Cw_ya3 ya3 VSS {cwire}
Cw_xb0 xb0 VSS {cwire}
Cw_yb0 yb0 VSS {cwire}
Cw_xb1 xb1 VSS {cwire}
Cw_yb1 yb1 VSS {cwire}
Cw_xb2 xb2 VSS {cwire}
Cw_yb2 yb2 VSS {cwire}
Cw_xb3 xb3 VSS {cwire}
Cw_yb3 yb3 VSS {cwire}
.ends
