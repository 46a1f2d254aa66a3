.subckt obuf IN OUT VDD VREG VSS

* complement on vreg
* 2 fins lvt: a 2-fin gate load on the interpolator output
Ninv_p INB IN VREG VREG pmos_lvt nfin=2
* 2 fins lvt: same
Ninv_n INB IN VSS VSS nmos_lvt nfin=2

xup IN INB UP VDD VREG VSS lvlup

* driver
* 3 fins: fan-out of three into the final stage
Nmid_p MID UP VDD VDD pmos_lvt nfin=3
* 3 fins: same
Nmid_n MID UP VSS VSS nmos_lvt nfin=3
* 10 fins lvt: about 20 ps edges into 20 fF
Nout_p OUT MID VDD VDD pmos_lvt nfin=10
* 8 fins lvt: same, n is the stronger device
Nout_n OUT MID VSS VSS nmos_lvt nfin=8

Cw_INB INB VSS {cwire}
Cw_UP UP VSS {cwire}
Cw_MID MID VSS {cwire}
Cw_OUT OUT VSS {cwire}
.ends
