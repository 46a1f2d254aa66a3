.subckt dstage IN INB OUT OUTB BT1 BT2 BT3 VREG VSS

* drivers
* 4 fins lvt: lvt keeps band 3 switching at VREG 0.40 V, ss, -40 C
Nout_p OUT INB VREG VREG pmos_lvt nfin=4
* 4 fins lvt: same
Nout_n OUT INB VSS VSS nmos_lvt nfin=4
* 4 fins lvt: same
Noutb_p OUTB IN VREG VREG pmos_lvt nfin=4
* 4 fins lvt: same
Noutb_n OUTB IN VSS VSS nmos_lvt nfin=4

* cross-coupled keepers
* 2 fins: half the driver, pulls the two rails to cross together
Nkout_p OUT OUTB VREG VREG pmos_lvt nfin=2
* 2 fins: same
Nkout_n OUT OUTB VSS VSS nmos_lvt nfin=2
* 2 fins: same
Nkoutb_p OUTB OUT VREG VREG pmos_lvt nfin=2
* 2 fins: same
Nkoutb_n OUTB OUT VSS VSS nmos_lvt nfin=2

* fixed load
* 20 fins: sets band 0 near 39 ps for 90 degrees at the top code at ff, 105 C
Nfix_out_p FIX_OUT OUT VREG VREG pmos_lvt nfin=20
* 20 fins: same
Nfix_out_n FIX_OUT OUT VSS VSS nmos_lvt nfin=20
* 20 fins: same
Nfix_outb_p FIX_OUTB OUTB VREG VREG pmos_lvt nfin=20
* 20 fins: same
Nfix_outb_n FIX_OUTB OUTB VSS VSS nmos_lvt nfin=20

* band loads
* Each load is a switch into the gate of an inverter, which keeps its capacitance nearly flat over
* the swing. The bleed resistor holds the gate at VSS while the switch is open, so that the load
* inverter never rests at mid-rail.
* 2 fins sram: its on-resistance rises at slow, cold corners and isolates part of the load there
Nsw1_out OUT BT1 LD1_OUT VSS nmos_sram nfin=2
* 10 fins: one band step, about 25% of the band 0 delay at ff, 105 C
Nld1_out_p LDY1_OUT LD1_OUT VREG VREG pmos_lvt nfin=10
* 10 fins: same
Nld1_out_n LDY1_OUT LD1_OUT VSS VSS nmos_lvt nfin=10
Rbleed1_out LD1_OUT VSS {200k*rfac}
* 2 fins sram: same as band 1
Nsw2_out OUT BT2 LD2_OUT VSS nmos_sram nfin=2
* 10 fins: same as band 1
Nld2_out_p LDY2_OUT LD2_OUT VREG VREG pmos_lvt nfin=10
* 10 fins: same
Nld2_out_n LDY2_OUT LD2_OUT VSS VSS nmos_lvt nfin=10
Rbleed2_out LD2_OUT VSS {200k*rfac}
* 2 fins sram: same as band 1
Nsw3_out OUT BT3 LD3_OUT VSS nmos_sram nfin=2
* 10 fins: same as band 1
Nld3_out_p LDY3_OUT LD3_OUT VREG VREG pmos_lvt nfin=10
* 10 fins: same
Nld3_out_n LDY3_OUT LD3_OUT VSS VSS nmos_lvt nfin=10
Rbleed3_out LD3_OUT VSS {200k*rfac}
* 2 fins sram: same as band 1
Nsw1_outb OUTB BT1 LD1_OUTB VSS nmos_sram nfin=2
* 10 fins: same as band 1
Nld1_outb_p LDY1_OUTB LD1_OUTB VREG VREG pmos_lvt nfin=10
* 10 fins: same
Nld1_outb_n LDY1_OUTB LD1_OUTB VSS VSS nmos_lvt nfin=10
Rbleed1_outb LD1_OUTB VSS {200k*rfac}
* 2 fins sram: same as band 1
Nsw2_outb OUTB BT2 LD2_OUTB VSS nmos_sram nfin=2
* 10 fins: same as band 1
Nld2_outb_p LDY2_OUTB LD2_OUTB VREG VREG pmos_lvt nfin=10
* 10 fins: same
Nld2_outb_n LDY2_OUTB LD2_OUTB VSS VSS nmos_lvt nfin=10
Rbleed2_outb LD2_OUTB VSS {200k*rfac}
* 2 fins sram: same as band 1
Nsw3_outb OUTB BT3 LD3_OUTB VSS nmos_sram nfin=2
* 10 fins: same as band 1
Nld3_outb_p LDY3_OUTB LD3_OUTB VREG VREG pmos_lvt nfin=10
* 10 fins: same
Nld3_outb_n LDY3_OUTB LD3_OUTB VSS VSS nmos_lvt nfin=10
Rbleed3_outb LD3_OUTB VSS {200k*rfac}

* wire estimates
Cw_OUT OUT VSS {cwire}
Cw_OUTB OUTB VSS {cwire}
Cw_FIX_OUT FIX_OUT VSS {cwire}
Cw_FIX_OUTB FIX_OUTB VSS {cwire}
Cw_LD1_OUT LD1_OUT VSS {cwire}
Cw_LD2_OUT LD2_OUT VSS {cwire}
Cw_LD3_OUT LD3_OUT VSS {cwire}
Cw_LD1_OUTB LD1_OUTB VSS {cwire}
Cw_LD2_OUTB LD2_OUTB VSS {cwire}
Cw_LD3_OUTB LD3_OUTB VSS {cwire}
Cw_LDY1_OUT LDY1_OUT VSS {cwire}
Cw_LDY2_OUT LDY2_OUT VSS {cwire}
Cw_LDY3_OUT LDY3_OUT VSS {cwire}
Cw_LDY1_OUTB LDY1_OUTB VSS {cwire}
Cw_LDY2_OUTB LDY2_OUTB VSS {cwire}
Cw_LDY3_OUTB LDY3_OUTB VSS {cwire}

.ends dstage
