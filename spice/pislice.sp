.subckt pislice A B EN ENB OUT VREG VSS

* input select, A when EN = 0
* 1 fin lvt: drives one driver gate, and every extra fin loads both buses
Nan A ENB G VSS nmos_lvt nfin=1
* 1 fin lvt: as the nmos
Nap A EN G VREG pmos_lvt nfin=1
* 1 fin lvt: mirror of the A gate
Nbn B EN G VSS nmos_lvt nfin=1
* 1 fin lvt: mirror of the A gate
Nbp B ENB G VREG pmos_lvt nfin=1

* driver
* 1 fin lvt: rvt left MIX 0.1 V short of VREG at tt
Ndp OUT G VREG VREG pmos_lvt nfin=1
* 1 fin lvt: as the pull-up
Ndn OUT G VSS VSS nmos_lvt nfin=1

Cw_G G VSS {cwire}
Cw_OUT OUT VSS {cwire}
.ends
