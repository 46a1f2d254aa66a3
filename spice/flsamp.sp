.subckt flsamp L P1 P3 S45 S135 VDD VREG VSS

* input gates
* 2 fins: the one gate pair each of L, P1 and P3 sees
Nckp CKB L VREG VREG pmos_rvt nfin=2
Nckn CKB L VSS VSS nmos_rvt nfin=2
Nd1p D1 P1 VREG VREG pmos_rvt nfin=2
Nd1n D1 P1 VSS VSS nmos_rvt nfin=2
Nd3p D3 P3 VREG VREG pmos_rvt nfin=2
Nd3n D3 P3 VSS VSS nmos_rvt nfin=2

* clock
* 2 fins: CK and CKB each drive eight 1-fin devices of the two flops
Ncip CK CKB VREG VREG pmos_rvt nfin=2
Ncin CK CKB VSS VSS nmos_rvt nfin=2

* flop on P1, master open while L is low
* 1 fin: pass gates and latch inverters are minimum, the flop runs at 4 GHz with VREG 0.4 V
N1mpn M1 CKB D1 VSS nmos_rvt nfin=1
N1mpp M1 CK D1 VREG pmos_rvt nfin=1
N1mip MB1 M1 VREG VREG pmos_rvt nfin=1
N1min MB1 M1 VSS VSS nmos_rvt nfin=1
N1mfp MF1 MB1 VREG VREG pmos_rvt nfin=1
N1mfn MF1 MB1 VSS VSS nmos_rvt nfin=1
N1mkn M1 CK MF1 VSS nmos_rvt nfin=1
N1mkp M1 CKB MF1 VREG pmos_rvt nfin=1
* slave, open while L is high
N1spn S1 CK MB1 VSS nmos_rvt nfin=1
N1spp S1 CKB MB1 VREG pmos_rvt nfin=1
N1sip SB1 S1 VREG VREG pmos_rvt nfin=1
N1sin SB1 S1 VSS VSS nmos_rvt nfin=1
N1sfp SF1 SB1 VREG VREG pmos_rvt nfin=1
N1sfn SF1 SB1 VSS VSS nmos_rvt nfin=1
N1skn S1 CKB SF1 VSS nmos_rvt nfin=1
N1skp S1 CK SF1 VREG pmos_rvt nfin=1
xup1 S1 SB1 S45 VDD VREG VSS lvlup

* flop on P3, master open while L is low
N3mpn M3 CKB D3 VSS nmos_rvt nfin=1
N3mpp M3 CK D3 VREG pmos_rvt nfin=1
N3mip MB3 M3 VREG VREG pmos_rvt nfin=1
N3min MB3 M3 VSS VSS nmos_rvt nfin=1
N3mfp MF3 MB3 VREG VREG pmos_rvt nfin=1
N3mfn MF3 MB3 VSS VSS nmos_rvt nfin=1
N3mkn M3 CK MF3 VSS nmos_rvt nfin=1
N3mkp M3 CKB MF3 VREG pmos_rvt nfin=1
* slave, open while L is high
N3spn S3 CK MB3 VSS nmos_rvt nfin=1
N3spp S3 CKB MB3 VREG pmos_rvt nfin=1
N3sip SB3 S3 VREG VREG pmos_rvt nfin=1
N3sin SB3 S3 VSS VSS nmos_rvt nfin=1
N3sfp SF3 SB3 VREG VREG pmos_rvt nfin=1
N3sfn SF3 SB3 VSS VSS nmos_rvt nfin=1
N3skn S3 CKB SF3 VSS nmos_rvt nfin=1
N3skp S3 CK SF3 VREG pmos_rvt nfin=1
xup3 S3 SB3 S135 VDD VREG VSS lvlup

Cw_CKB CKB VSS {cwire}
Cw_CK CK VSS {cwire}
Cw_D1 D1 VSS {cwire}
Cw_D3 D3 VSS {cwire}
Cw_M1 M1 VSS {cwire}
Cw_MB1 MB1 VSS {cwire}
Cw_MF1 MF1 VSS {cwire}
Cw_S1 S1 VSS {cwire}
Cw_SB1 SB1 VSS {cwire}
Cw_SF1 SF1 VSS {cwire}
Cw_M3 M3 VSS {cwire}
Cw_MB3 MB3 VSS {cwire}
Cw_MF3 MF3 VSS {cwire}
Cw_S3 S3 VSS {cwire}
Cw_SB3 SB3 VSS {cwire}
Cw_SF3 SF3 VSS {cwire}
.ends
