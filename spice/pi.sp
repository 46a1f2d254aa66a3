.subckt pi P0 P1 P2 P3 P4 P5 P6 P7 PA0 PA1 PA2 PA3 PAB0 PAB1 PAB2 PAB3 PB0 PB1 PB2 PB3
+ PBB0 PBB1 PBB2 PBB3 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 WB0 WB1 WB2
+ WB3 WB4 WB5 WB6 WB7 WB8 WB9 WB10 WB11 WB12 WB13 WB14 WB15 OUT VREG VSS

* bus A select
* 2 fins: the one gate pair every tap sees
Na0pu xa0 P0 VREG VREG pmos_rvt nfin=2
* 4 fins lvt: the select adds little to the 2-fin data device
Na0pe SELA PAB0 xa0 VREG pmos_lvt nfin=4
Na0ne SELA PA0 ya0 VSS nmos_lvt nfin=4
* 2 fins: the one gate pair every tap sees
Na0nd ya0 P0 VSS VSS nmos_rvt nfin=2
Na1pu xa1 P2 VREG VREG pmos_rvt nfin=2
Na1pe SELA PAB1 xa1 VREG pmos_lvt nfin=4
Na1ne SELA PA1 ya1 VSS nmos_lvt nfin=4
Na1nd ya1 P2 VSS VSS nmos_rvt nfin=2
Na2pu xa2 P4 VREG VREG pmos_rvt nfin=2
Na2pe SELA PAB2 xa2 VREG pmos_lvt nfin=4
Na2ne SELA PA2 ya2 VSS nmos_lvt nfin=4
Na2nd ya2 P4 VSS VSS nmos_rvt nfin=2
Na3pu xa3 P6 VREG VREG pmos_rvt nfin=2
Na3pe SELA PAB3 xa3 VREG pmos_lvt nfin=4
Na3ne SELA PA3 ya3 VSS nmos_lvt nfin=4
Na3nd ya3 P6 VSS VSS nmos_rvt nfin=2

* bus B select
Nb0pu xb0 P1 VREG VREG pmos_rvt nfin=2
Nb0pe SELB PBB0 xb0 VREG pmos_lvt nfin=4
Nb0ne SELB PB0 yb0 VSS nmos_lvt nfin=4
Nb0nd yb0 P1 VSS VSS nmos_rvt nfin=2
Nb1pu xb1 P3 VREG VREG pmos_rvt nfin=2
Nb1pe SELB PBB1 xb1 VREG pmos_lvt nfin=4
Nb1ne SELB PB1 yb1 VSS nmos_lvt nfin=4
Nb1nd yb1 P3 VSS VSS nmos_rvt nfin=2
Nb2pu xb2 P5 VREG VREG pmos_rvt nfin=2
Nb2pe SELB PBB2 xb2 VREG pmos_lvt nfin=4
Nb2ne SELB PB2 yb2 VSS nmos_lvt nfin=4
Nb2nd yb2 P5 VSS VSS nmos_rvt nfin=2
Nb3pu xb3 P7 VREG VREG pmos_rvt nfin=2
Nb3pe SELB PBB3 xb3 VREG pmos_lvt nfin=4
Nb3ne SELB PB3 yb3 VSS nmos_lvt nfin=4
Nb3nd yb3 P7 VSS VSS nmos_rvt nfin=2

* bus buffers
* 4 fins: the 2-fin selects alone gave 77 ps bus edges and 4.5 ps of INL at ss, VREG 0.41 V
Nbap BUSA SELA VREG VREG pmos_rvt nfin=4
Nban BUSA SELA VSS VSS nmos_rvt nfin=4
Nbbp BUSB SELB VREG VREG pmos_rvt nfin=4
Nbbn BUSB SELB VSS VSS nmos_rvt nfin=4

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
* 3 fF balances the corners: none left ff 3.5 ps early at code 4, 7 fF left ss 6 ps early
CMIX MIX VSS {3f*cfac}

* output
* 2 fins lvt: switches at the window bottom, VREG 0.40 V at ss
Nop OUT MIX VREG VREG pmos_lvt nfin=2
Non OUT MIX VSS VSS nmos_lvt nfin=2

Cw_SELA SELA VSS {cwire}
Cw_SELB SELB VSS {cwire}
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
