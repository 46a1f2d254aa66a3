.subckt dline CK CKB L LB P0 P1 P2 P3 P4 P5 P6 P7 BT1 BT2 BT3 HT0 HT1 HT2 HT3 HT4 DT0 DT1 DT2 DT3 DT4 VREG VSS

* input stage
* A stage with its loads following the band, written out because its drivers share each edge
* with the duty trim's legs.

* drivers
* 92 fins: a stage's 128 less about what the duty trim's legs add to each edge at code 16, set
* from the nominal spacing bench so that stage 1 has a stage's delay
Niout_p L CKB VREG VREG pmos_lvt nfin=92
Niout_n L CKB VSS VSS nmos_lvt nfin=92
Nioutb_p LB CK VREG VREG pmos_lvt nfin=92
Nioutb_n LB CK VSS VSS nmos_lvt nfin=92

* cross-coupled keepers
* 64 fins: a stage's keepers
Nikout_p L LB VREG VREG pmos_lvt nfin=64
Nikout_n L LB VSS VSS nmos_lvt nfin=64
Nikoutb_p LB L VREG VREG pmos_lvt nfin=64
Nikoutb_n LB L VSS VSS nmos_lvt nfin=64

* fixed load
* 746 fins: a stage's fixed load
Nifix_out_p IFIX_L L VREG VREG pmos_lvt nfin=746
Nifix_out_n IFIX_L L VSS VSS nmos_lvt nfin=746
Nifix_outb_p IFIX_LB LB VREG VREG pmos_lvt nfin=746
Nifix_outb_n IFIX_LB LB VSS VSS nmos_lvt nfin=746

* band loads
* Each load is a switch into the gate of an inverter, which keeps its capacitance nearly flat over
* the swing. The bleed resistor holds the gate at VSS while the switch is open, so that the load
* inverter never rests at mid-rail. The sram switch's on-resistance rises at slow, cold corners
* and isolates part of the load there.
* 320 fins a load, one band step, and band 3 1.5 steps (480 fins), as in a stage
Nisw1_out L BT1 ILD1_L VSS nmos_sram nfin=64
Nild1_out_p ILDY1_L ILD1_L VREG VREG pmos_lvt nfin=320
Nild1_out_n ILDY1_L ILD1_L VSS VSS nmos_lvt nfin=320
Ribleed1_out ILD1_L VSS {6.25k*rfac}
Nisw2_out L BT2 ILD2_L VSS nmos_sram nfin=64
Nild2_out_p ILDY2_L ILD2_L VREG VREG pmos_lvt nfin=320
Nild2_out_n ILDY2_L ILD2_L VSS VSS nmos_lvt nfin=320
Ribleed2_out ILD2_L VSS {6.25k*rfac}
Nisw3_out L BT3 ILD3_L VSS nmos_sram nfin=96
Nild3_out_p ILDY3_L ILD3_L VREG VREG pmos_lvt nfin=480
Nild3_out_n ILDY3_L ILD3_L VSS VSS nmos_lvt nfin=480
Ribleed3_out ILD3_L VSS {4.2k*rfac}
Nisw1_outb LB BT1 ILD1_LB VSS nmos_sram nfin=64
Nild1_outb_p ILDY1_LB ILD1_LB VREG VREG pmos_lvt nfin=320
Nild1_outb_n ILDY1_LB ILD1_LB VSS VSS nmos_lvt nfin=320
Ribleed1_outb ILD1_LB VSS {6.25k*rfac}
Nisw2_outb LB BT2 ILD2_LB VSS nmos_sram nfin=64
Nild2_outb_p ILDY2_LB ILD2_LB VREG VREG pmos_lvt nfin=320
Nild2_outb_n ILDY2_LB ILD2_LB VSS VSS nmos_lvt nfin=320
Ribleed2_outb ILD2_LB VSS {6.25k*rfac}
Nisw3_outb LB BT3 ILD3_LB VSS nmos_sram nfin=96
Nild3_outb_p ILDY3_LB ILD3_LB VREG VREG pmos_lvt nfin=480
Nild3_outb_n ILDY3_LB ILD3_LB VSS VSS nmos_lvt nfin=480
Ribleed3_outb ILD3_LB VSS {4.2k*rfac}

Cw_IFIX_L IFIX_L VSS {cwire}
Cw_IFIX_LB IFIX_LB VSS {cwire}
Cw_ILD1_L ILD1_L VSS {cwire}
Cw_ILD2_L ILD2_L VSS {cwire}
Cw_ILD3_L ILD3_L VSS {cwire}
Cw_ILD1_LB ILD1_LB VSS {cwire}
Cw_ILD2_LB ILD2_LB VSS {cwire}
Cw_ILD3_LB ILD3_LB VSS {cwire}
Cw_ILDY1_L ILDY1_L VSS {cwire}
Cw_ILDY2_L ILDY2_L VSS {cwire}
Cw_ILDY3_L ILDY3_L VSS {cwire}
Cw_ILDY1_LB ILDY1_LB VSS {cwire}
Cw_ILDY2_LB ILDY2_LB VSS {cwire}
Cw_ILDY3_LB ILDY3_LB VSS {cwire}


* line
Xstage1 L LB P1 P5 BT1 BT2 BT3 VREG VSS dstage
Xstage2 P1 P5 P2 P6 BT1 BT2 BT3 VREG VSS dstage
Xstage3 P2 P6 P3 P7 BT1 BT2 BT3 VREG VSS dstage
Xstage4 P3 P7 P4 P0 BT1 BT2 BT3 VREG VSS dstage

* next-stage copy on p4 and p0
* the copy drives its own fixed load, so its output moves at a stage's rate and the Miller charge
* at P4 and P0 matches a real stage input
Ndin4_p DIN4 P4 VREG VREG pmos_lvt nfin=128
Ndin4_n DIN4 P4 VSS VSS nmos_lvt nfin=128
Ndin0_p DIN0 P0 VREG VREG pmos_lvt nfin=128
Ndin0_n DIN0 P0 VSS VSS nmos_lvt nfin=128
Ndout4_p DOUT4 DIN4 VREG VREG pmos_lvt nfin=768
Ndout4_n DOUT4 DIN4 VSS VSS nmos_lvt nfin=768
Ndout0_p DOUT0 DIN0 VREG VREG pmos_lvt nfin=768
Ndout0_n DOUT0 DIN0 VSS VSS nmos_lvt nfin=768

* sampler copies
* LB copies the sampler clock on L, P5 and P7 its data inputs on P1 and P3
Ndlb_p DLB LB VREG VREG pmos_rvt nfin=2
Ndlb_n DLB LB VSS VSS nmos_rvt nfin=2
Nd5_p D5 P5 VREG VREG pmos_rvt nfin=2
Nd5_n D5 P5 VSS VSS nmos_rvt nfin=2
Nd7_p D7 P7 VREG VREG pmos_rvt nfin=2
Nd7_n D7 P7 VSS VSS nmos_rvt nfin=2

* selector copies on the taps the detector never reads
* Every selector input drives two conducting switches into 16-fin buffer gates and two open ones.
* The copy lumps them into one conducting and one open switch of twice the size.
Nsc_P1_n SC_P1 VREG P1 VSS nmos_slvt nfin=8
Nsc_P1_p SC_P1 VSS P1 VREG pmos_slvt nfin=8
Nso_P1_n SO_P1 VSS P1 VSS nmos_slvt nfin=8
Nso_P1_p SO_P1 VREG P1 VREG pmos_slvt nfin=8
Nsb_P1_n SY_P1 SC_P1 VSS VSS nmos_rvt nfin=32
Nsb_P1_p SY_P1 SC_P1 VREG VREG pmos_rvt nfin=32
Rsb_P1 SC_P1 VSS {100k*rfac}
Nsc_P5_n SC_P5 VREG P5 VSS nmos_slvt nfin=8
Nsc_P5_p SC_P5 VSS P5 VREG pmos_slvt nfin=8
Nso_P5_n SO_P5 VSS P5 VSS nmos_slvt nfin=8
Nso_P5_p SO_P5 VREG P5 VREG pmos_slvt nfin=8
Nsb_P5_n SY_P5 SC_P5 VSS VSS nmos_rvt nfin=32
Nsb_P5_p SY_P5 SC_P5 VREG VREG pmos_rvt nfin=32
Rsb_P5 SC_P5 VSS {100k*rfac}
Nsc_P3_n SC_P3 VREG P3 VSS nmos_slvt nfin=8
Nsc_P3_p SC_P3 VSS P3 VREG pmos_slvt nfin=8
Nso_P3_n SO_P3 VSS P3 VSS nmos_slvt nfin=8
Nso_P3_p SO_P3 VREG P3 VREG pmos_slvt nfin=8
Nsb_P3_n SY_P3 SC_P3 VSS VSS nmos_rvt nfin=32
Nsb_P3_p SY_P3 SC_P3 VREG VREG pmos_rvt nfin=32
Rsb_P3 SC_P3 VSS {100k*rfac}
Nsc_P7_n SC_P7 VREG P7 VSS nmos_slvt nfin=8
Nsc_P7_p SC_P7 VSS P7 VREG pmos_slvt nfin=8
Nso_P7_n SO_P7 VSS P7 VSS nmos_slvt nfin=8
Nso_P7_p SO_P7 VREG P7 VREG pmos_slvt nfin=8
Nsb_P7_n SY_P7 SC_P7 VSS VSS nmos_rvt nfin=32
Nsb_P7_p SY_P7 SC_P7 VREG VREG pmos_rvt nfin=32
Rsb_P7 SC_P7 VSS {100k*rfac}

* half-line trim
* Binary capacitors on the outputs of stages 3 and 4, each switched at its bottom plate, so that the
* switch sits near VSS and loads rising and falling edges alike. L, LB and the outputs of stages 1
* and 2 carry the code-16 load as fixed capacitors, so every stage sees the same load and input edge
* at the centre code.
* 0.5 fF unit: 0.23 ps of P2 to P4 a code at tt, so the 32 codes span about 7 ps against half-line
* errors within 2 ps of zero over the seeds of the spacing bench
Cht0_P3 P3 HC0_P3 {0.5f*cfac}
Nht0_P3 HC0_P3 HT0 VSS VSS nmos_slvt nfin=2
Cht1_P3 P3 HC1_P3 {1f*cfac}
Nht1_P3 HC1_P3 HT1 VSS VSS nmos_slvt nfin=4
Cht2_P3 P3 HC2_P3 {2f*cfac}
Nht2_P3 HC2_P3 HT2 VSS VSS nmos_slvt nfin=8
Cht3_P3 P3 HC3_P3 {4f*cfac}
Nht3_P3 HC3_P3 HT3 VSS VSS nmos_slvt nfin=16
Cht4_P3 P3 HC4_P3 {8f*cfac}
Nht4_P3 HC4_P3 HT4 VSS VSS nmos_slvt nfin=32
Cht0_P7 P7 HC0_P7 {0.5f*cfac}
Nht0_P7 HC0_P7 HT0 VSS VSS nmos_slvt nfin=2
Cht1_P7 P7 HC1_P7 {1f*cfac}
Nht1_P7 HC1_P7 HT1 VSS VSS nmos_slvt nfin=4
Cht2_P7 P7 HC2_P7 {2f*cfac}
Nht2_P7 HC2_P7 HT2 VSS VSS nmos_slvt nfin=8
Cht3_P7 P7 HC3_P7 {4f*cfac}
Nht3_P7 HC3_P7 HT3 VSS VSS nmos_slvt nfin=16
Cht4_P7 P7 HC4_P7 {8f*cfac}
Nht4_P7 HC4_P7 HT4 VSS VSS nmos_slvt nfin=32
Cht0_P4 P4 HC0_P4 {0.5f*cfac}
Nht0_P4 HC0_P4 HT0 VSS VSS nmos_slvt nfin=2
Cht1_P4 P4 HC1_P4 {1f*cfac}
Nht1_P4 HC1_P4 HT1 VSS VSS nmos_slvt nfin=4
Cht2_P4 P4 HC2_P4 {2f*cfac}
Nht2_P4 HC2_P4 HT2 VSS VSS nmos_slvt nfin=8
Cht3_P4 P4 HC3_P4 {4f*cfac}
Nht3_P4 HC3_P4 HT3 VSS VSS nmos_slvt nfin=16
Cht4_P4 P4 HC4_P4 {8f*cfac}
Nht4_P4 HC4_P4 HT4 VSS VSS nmos_slvt nfin=32
Cht0_P0 P0 HC0_P0 {0.5f*cfac}
Nht0_P0 HC0_P0 HT0 VSS VSS nmos_slvt nfin=2
Cht1_P0 P0 HC1_P0 {1f*cfac}
Nht1_P0 HC1_P0 HT1 VSS VSS nmos_slvt nfin=4
Cht2_P0 P0 HC2_P0 {2f*cfac}
Nht2_P0 HC2_P0 HT2 VSS VSS nmos_slvt nfin=8
Cht3_P0 P0 HC3_P0 {4f*cfac}
Nht3_P0 HC3_P0 HT3 VSS VSS nmos_slvt nfin=16
Cht4_P0 P0 HC4_P0 {8f*cfac}
Nht4_P0 HC4_P0 HT4 VSS VSS nmos_slvt nfin=32
Chtfix_L L VSS {8f*cfac}
Chtfix_LB LB VSS {8f*cfac}
Chtfix_P1 P1 VSS {8f*cfac}
Chtfix_P5 P5 VSS {8f*cfac}
Chtfix_P2 P2 VSS {8f*cfac}
Chtfix_P6 P6 VSS {8f*cfac}

* duty trim
* Each bit adds a pull-up leg to L and a pull-down leg to LB while CK is high, so L rises earlier
* and stays high longer. The slvt switch passes VREG with its gate at VDD. The fixed legs are the
* code-16 copy on the other edge, a pull-down on L and a pull-up on LB, so that at the centre
* code both rails of the input stage keep equal rise and fall strength.
* 3-fin unit: 0.43 ps of crossing duty a code at tt, so that 16 codes cover the receiver's duty
* spread (sigma 1.8 ps, worst -4.5 ps in the spacing bench, seeds 1 to 12)
Ndtu0 DU0 CKB VREG VREG pmos_lvt nfin=3
Ndtus0 L DT0 DU0 VSS nmos_slvt nfin=3
Ndtd0 DD0 CK VSS VSS nmos_lvt nfin=3
Ndtds0 LB DT0 DD0 VSS nmos_slvt nfin=3
Ndtu1 DU1 CKB VREG VREG pmos_lvt nfin=6
Ndtus1 L DT1 DU1 VSS nmos_slvt nfin=6
Ndtd1 DD1 CK VSS VSS nmos_lvt nfin=6
Ndtds1 LB DT1 DD1 VSS nmos_slvt nfin=6
Ndtu2 DU2 CKB VREG VREG pmos_lvt nfin=12
Ndtus2 L DT2 DU2 VSS nmos_slvt nfin=12
Ndtd2 DD2 CK VSS VSS nmos_lvt nfin=12
Ndtds2 LB DT2 DD2 VSS nmos_slvt nfin=12
Ndtu3 DU3 CKB VREG VREG pmos_lvt nfin=24
Ndtus3 L DT3 DU3 VSS nmos_slvt nfin=24
Ndtd3 DD3 CK VSS VSS nmos_lvt nfin=24
Ndtds3 LB DT3 DD3 VSS nmos_slvt nfin=24
Ndtu4 DU4 CKB VREG VREG pmos_lvt nfin=48
Ndtus4 L DT4 DU4 VSS nmos_slvt nfin=48
Ndtd4 DD4 CK VSS VSS nmos_lvt nfin=48
Ndtds4 LB DT4 DD4 VSS nmos_slvt nfin=48
* 45 fins: a single device as strong as the 48-fin leg behind its switch, set from the nominal
* crossing duty of L and P4 at code 16
Ndtfd L CKB VSS VSS nmos_lvt nfin=45
Ndtfu LB CK VREG VREG pmos_lvt nfin=45

* wire estimates
Cw_L L VSS {cwire}
Cw_LB LB VSS {cwire}
Cw_DU0 DU0 VSS {cwire}
Cw_DD0 DD0 VSS {cwire}
Cw_DU1 DU1 VSS {cwire}
Cw_DD1 DD1 VSS {cwire}
Cw_DU2 DU2 VSS {cwire}
Cw_DD2 DD2 VSS {cwire}
Cw_DU3 DU3 VSS {cwire}
Cw_DD3 DD3 VSS {cwire}
Cw_DU4 DU4 VSS {cwire}
Cw_DD4 DD4 VSS {cwire}
Cw_DIN4 DIN4 VSS {cwire}
Cw_DIN0 DIN0 VSS {cwire}
Cw_DOUT4 DOUT4 VSS {cwire}
Cw_DOUT0 DOUT0 VSS {cwire}
Cw_DLB DLB VSS {cwire}
Cw_D5 D5 VSS {cwire}
Cw_D7 D7 VSS {cwire}
Cw_SC_P1 SC_P1 VSS {cwire}
Cw_SO_P1 SO_P1 VSS {cwire}
Cw_SY_P1 SY_P1 VSS {cwire}
Cw_SC_P5 SC_P5 VSS {cwire}
Cw_SO_P5 SO_P5 VSS {cwire}
Cw_SY_P5 SY_P5 VSS {cwire}
Cw_SC_P3 SC_P3 VSS {cwire}
Cw_SO_P3 SO_P3 VSS {cwire}
Cw_SY_P3 SY_P3 VSS {cwire}
Cw_SC_P7 SC_P7 VSS {cwire}
Cw_SO_P7 SO_P7 VSS {cwire}
Cw_SY_P7 SY_P7 VSS {cwire}
Cw_HC0_P3 HC0_P3 VSS {cwire}
Cw_HC1_P3 HC1_P3 VSS {cwire}
Cw_HC2_P3 HC2_P3 VSS {cwire}
Cw_HC3_P3 HC3_P3 VSS {cwire}
Cw_HC4_P3 HC4_P3 VSS {cwire}
Cw_HC0_P7 HC0_P7 VSS {cwire}
Cw_HC1_P7 HC1_P7 VSS {cwire}
Cw_HC2_P7 HC2_P7 VSS {cwire}
Cw_HC3_P7 HC3_P7 VSS {cwire}
Cw_HC4_P7 HC4_P7 VSS {cwire}
Cw_HC0_P4 HC0_P4 VSS {cwire}
Cw_HC1_P4 HC1_P4 VSS {cwire}
Cw_HC2_P4 HC2_P4 VSS {cwire}
Cw_HC3_P4 HC3_P4 VSS {cwire}
Cw_HC4_P4 HC4_P4 VSS {cwire}
Cw_HC0_P0 HC0_P0 VSS {cwire}
Cw_HC1_P0 HC1_P0 VSS {cwire}
Cw_HC2_P0 HC2_P0 VSS {cwire}
Cw_HC3_P0 HC3_P0 VSS {cwire}
Cw_HC4_P0 HC4_P0 VSS {cwire}

.ends dline
