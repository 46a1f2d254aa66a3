.subckt lvlup IN INB OUT VDD VREG VSS

* pull-downs
* 4 fins slvt: at VREG 0.40 V must overpower the 1-fin cross pair at VDD, ss, 105 C
Nin_n X IN VSS VSS nmos_slvt nfin=4
* 4 fins slvt: same
Ninb_n Y INB VSS VSS nmos_slvt nfin=4

* cross-coupled loads
* 1 fin rvt: weakest pull-up that still restores the high side
Nx_p X Y VDD VDD pmos_rvt nfin=1
* 1 fin rvt: same
Ny_p Y X VDD VDD pmos_rvt nfin=1

* output
* 2 fins: drives a 2-fin load or the buffer's next stage
Nout_p OUT X VDD VDD pmos_rvt nfin=2
* 2 fins: same
Nout_n OUT X VSS VSS nmos_rvt nfin=2
* 2 fins: loads Y as the output inverter loads X
Ndum_p Z Y VDD VDD pmos_rvt nfin=2
* 2 fins: same
Ndum_n Z Y VSS VSS nmos_rvt nfin=2

Cw_X X VSS {cwire}
Cw_Y Y VSS {cwire}
Cw_OUT OUT VSS {cwire}
Cw_Z Z VSS {cwire}
.ends
