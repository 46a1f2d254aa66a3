.subckt pislice A B EN ENB OUT VREG VSS

* a side, on when EN = 0
* 1 fin lvt: an all-rvt interpolator gave no output at ss, VREG 0.41 V
Napu xa A VREG VREG pmos_lvt nfin=1
* 1 fin: enable next to OUT, so a disabled input reaches OUT only through an off device
Nape OUT EN xa VREG pmos_lvt nfin=1
* 1 fin: as the pull-up enable
Nane OUT ENB ya VSS nmos_lvt nfin=1
* 1 fin lvt: as the pull-up
Nand ya A VSS VSS nmos_lvt nfin=1

* b side, on when EN = 1
* 1 fin: mirror of the a side
Nbpu xb B VREG VREG pmos_lvt nfin=1
* 1 fin: mirror of the a side
Nbpe OUT ENB xb VREG pmos_lvt nfin=1
* 1 fin: mirror of the a side
Nbne OUT EN yb VSS nmos_lvt nfin=1
* 1 fin: mirror of the a side
Nbnd yb B VSS VSS nmos_lvt nfin=1

Cw_OUT OUT VSS {cwire}
Cw_xa xa VSS {cwire}
Cw_ya ya VSS {cwire}
Cw_xb xb VSS {cwire}
Cw_yb yb VSS {cwire}
.ends
