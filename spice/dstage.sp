.subckt dstage IN INB OUT OUTB BT1 BT2 BT3 VREG VSS

* drivers
* 128 fins lvt: 32 times the first cut, from the spacing bench mismatch run at tt (seeds 1 to 12),
* where 4 fins gave sigma 1.9 to 4.0 ps and 128 give 0.3 to 0.6 ps on the non-junction spacings
* against about 0.7 ps allowed. lvt keeps band 3 switching at the window bottom at ss, -40 C.
Nout_p OUT INB VREG VREG pmos_lvt nfin=128
Nout_n OUT INB VSS VSS nmos_lvt nfin=128
Noutb_p OUTB IN VREG VREG pmos_lvt nfin=128
Noutb_n OUTB IN VSS VSS nmos_lvt nfin=128

* cross-coupled keepers
* 64 fins: half the driver, pulls the two rails to cross together, scaled with it for matching
Nkout_p OUT OUTB VREG VREG pmos_lvt nfin=64
Nkout_n OUT OUTB VSS VSS nmos_lvt nfin=64
Nkoutb_p OUTB OUT VREG VREG pmos_lvt nfin=64
Nkoutb_n OUTB OUT VSS VSS nmos_lvt nfin=64

* fixed load
* 746 fins: set at 768, 38 times the first cut's 20 rather than 32, to make up for its external
* gate loads, which count for little at this size, and so that band 2 still reaches 90 degrees at
* the window bottom at ff, -40 C, where band 3 at 0.5 V leaves the interpolator's INL at 4.5 ps. It
* also slows band 0 at the top codes, which leaves under 1 ps of fast margin at ss, 105 C. Every tap
* now carries 56 more fins of rvt buffer gate through the selector or its copies, which 22 fewer
* fins on each side give back, from band bench runs at ss, 105 C with 12, 16 and 28 fewer.
Nfix_out_p FIX_OUT OUT VREG VREG pmos_lvt nfin=746
Nfix_out_n FIX_OUT OUT VSS VSS nmos_lvt nfin=746
Nfix_outb_p FIX_OUTB OUTB VREG VREG pmos_lvt nfin=746
Nfix_outb_n FIX_OUTB OUTB VSS VSS nmos_lvt nfin=746

* band loads
* Each load is a switch into the gate of an inverter, which keeps its capacitance nearly flat over
* the swing. The bleed resistor holds the gate at VSS while the switch is open, so that the load
* inverter never rests at mid-rail. The sram switch's on-resistance rises at slow, cold corners
* and isolates part of the load there.
* 320 fins a load, one band step, which adds 13 to 20% to band 0's quarter delay at tt. Band 3
* adds 1.5 steps (480 fins) for the slow edge at ff, which the first cut's band 3 missed. Two steps
* left band 2 and band 3 without overlap at ff, 105 C in the band bench.
Nsw1_out OUT BT1 LD1_OUT VSS nmos_sram nfin=64
Nld1_out_p LDY1_OUT LD1_OUT VREG VREG pmos_lvt nfin=320
Nld1_out_n LDY1_OUT LD1_OUT VSS VSS nmos_lvt nfin=320
Rbleed1_out LD1_OUT VSS {6.25k*rfac}
Nsw2_out OUT BT2 LD2_OUT VSS nmos_sram nfin=64
Nld2_out_p LDY2_OUT LD2_OUT VREG VREG pmos_lvt nfin=320
Nld2_out_n LDY2_OUT LD2_OUT VSS VSS nmos_lvt nfin=320
Rbleed2_out LD2_OUT VSS {6.25k*rfac}
Nsw3_out OUT BT3 LD3_OUT VSS nmos_sram nfin=96
Nld3_out_p LDY3_OUT LD3_OUT VREG VREG pmos_lvt nfin=480
Nld3_out_n LDY3_OUT LD3_OUT VSS VSS nmos_lvt nfin=480
Rbleed3_out LD3_OUT VSS {4.2k*rfac}
Nsw1_outb OUTB BT1 LD1_OUTB VSS nmos_sram nfin=64
Nld1_outb_p LDY1_OUTB LD1_OUTB VREG VREG pmos_lvt nfin=320
Nld1_outb_n LDY1_OUTB LD1_OUTB VSS VSS nmos_lvt nfin=320
Rbleed1_outb LD1_OUTB VSS {6.25k*rfac}
Nsw2_outb OUTB BT2 LD2_OUTB VSS nmos_sram nfin=64
Nld2_outb_p LDY2_OUTB LD2_OUTB VREG VREG pmos_lvt nfin=320
Nld2_outb_n LDY2_OUTB LD2_OUTB VSS VSS nmos_lvt nfin=320
Rbleed2_outb LD2_OUTB VSS {6.25k*rfac}
Nsw3_outb OUTB BT3 LD3_OUTB VSS nmos_sram nfin=96
Nld3_outb_p LDY3_OUTB LD3_OUTB VREG VREG pmos_lvt nfin=480
Nld3_outb_n LDY3_OUTB LD3_OUTB VSS VSS nmos_lvt nfin=480
Rbleed3_outb LD3_OUTB VSS {4.2k*rfac}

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
