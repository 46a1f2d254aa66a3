.subckt dsel L LB P2 P6 P4 P0 LS0 LS1 LS2 RS0 RS1 RS2 DM LO LOB RF RFB VREG VSS

* select complements
* The selects swing VDD while this cell has only VREG, so a complement swings 0 to VREG. That
* still turns a pmos switch fully off, since no signal here rises above VREG.
* 1 fin: static nets
NILS0N LSB0 LS0 VSS VSS nmos_rvt nfin=1
NILS0P LSB0 LS0 VREG VREG pmos_rvt nfin=1
NILS1N LSB1 LS1 VSS VSS nmos_rvt nfin=1
NILS1P LSB1 LS1 VREG VREG pmos_rvt nfin=1
NILS2N LSB2 LS2 VSS VSS nmos_rvt nfin=1
NILS2P LSB2 LS2 VREG VREG pmos_rvt nfin=1
NIRS0N RSB0 RS0 VSS VSS nmos_rvt nfin=1
NIRS0P RSB0 RS0 VREG VREG pmos_rvt nfin=1
NIRS1N RSB1 RS1 VSS VSS nmos_rvt nfin=1
NIRS1P RSB1 RS1 VREG VREG pmos_rvt nfin=1
NIRS2N RSB2 RS2 VSS VSS nmos_rvt nfin=1
NIRS2P RSB2 RS2 VREG VREG pmos_rvt nfin=1
NIDMN DMB DM VSS VSS nmos_rvt nfin=1
NIDMP DMB DM VREG VREG pmos_rvt nfin=1

* lo selector
* 4 fins slvt a side: the selector leaves at most 0.078 ps in the swap-trim residual (figure
* over seeds 1 to 12 of the detector mismatch run, 0.045 at tt, 0.078 at ss, 0.037 at ff)
* and 0.13 ps in the duty-mode mean at tt, against 0.3 ps allowed for its path mismatch
NLS0AN LO LS0 L VSS nmos_slvt nfin=4
NLS0AP LO LSB0 L VREG pmos_slvt nfin=4
NLS0BN LOB LS0 LB VSS nmos_slvt nfin=4
NLS0BP LOB LSB0 LB VREG pmos_slvt nfin=4
NLS1AN LO LS1 P2 VSS nmos_slvt nfin=4
NLS1AP LO LSB1 P2 VREG pmos_slvt nfin=4
NLS1BN LOB LS1 P6 VSS nmos_slvt nfin=4
NLS1BP LOB LSB1 P6 VREG pmos_slvt nfin=4
* P4 keeps the high time of L, so select 2 puts P0 on LO. Duty mode then reads the line in the
* opposite polarity through the same lo buffer, and the buffer's own duty error cancels in the mean.
NLS2AN LO LS2 P0 VSS nmos_slvt nfin=4
NLS2AP LO LSB2 P0 VREG pmos_slvt nfin=4
NLS2BN LOB LS2 P4 VSS nmos_slvt nfin=4
NLS2BP LOB LSB2 P4 VREG pmos_slvt nfin=4

* rf selector
* same sizes as the lo selector
NRS0AN RF RS0 L VSS nmos_slvt nfin=4
NRS0AP RF RSB0 L VREG pmos_slvt nfin=4
NRS0BN RFB RS0 LB VSS nmos_slvt nfin=4
NRS0BP RFB RSB0 LB VREG pmos_slvt nfin=4
NRS1AN RF RS1 P2 VSS nmos_slvt nfin=4
NRS1AP RF RSB1 P2 VREG pmos_slvt nfin=4
NRS1BN RFB RS1 P6 VSS nmos_slvt nfin=4
NRS1BP RFB RSB1 P6 VREG pmos_slvt nfin=4
NRS2AN RF RS2 P4 VSS nmos_slvt nfin=4
NRS2AP RF RSB2 P4 VREG pmos_slvt nfin=4
NRS2BN RFB RS2 P0 VSS nmos_slvt nfin=4
NRS2BP RFB RSB2 P0 VREG pmos_slvt nfin=4

* twin switches
* Each is on while its real switch is off, so a tap always drives one channel into one buffer
* gate. The twin's nmos gate reaches only VREG, which changes its resistance but not its load.
NLT0AN DL0A LSB0 L VSS nmos_slvt nfin=4
NLT0AP DL0A LS0 L VREG pmos_slvt nfin=4
NLT0BN DL0B LSB0 LB VSS nmos_slvt nfin=4
NLT0BP DL0B LS0 LB VREG pmos_slvt nfin=4
NLT1AN DL1A LSB1 P2 VSS nmos_slvt nfin=4
NLT1AP DL1A LS1 P2 VREG pmos_slvt nfin=4
NLT1BN DL1B LSB1 P6 VSS nmos_slvt nfin=4
NLT1BP DL1B LS1 P6 VREG pmos_slvt nfin=4
NLT2AN DL2A LSB2 P4 VSS nmos_slvt nfin=4
NLT2AP DL2A LS2 P4 VREG pmos_slvt nfin=4
NLT2BN DL2B LSB2 P0 VSS nmos_slvt nfin=4
NLT2BP DL2B LS2 P0 VREG pmos_slvt nfin=4
NRT0AN DR0A RSB0 L VSS nmos_slvt nfin=4
NRT0AP DR0A RS0 L VREG pmos_slvt nfin=4
NRT0BN DR0B RSB0 LB VSS nmos_slvt nfin=4
NRT0BP DR0B RS0 LB VREG pmos_slvt nfin=4
NRT1AN DR1A RSB1 P2 VSS nmos_slvt nfin=4
NRT1AP DR1A RS1 P2 VREG pmos_slvt nfin=4
NRT1BN DR1B RSB1 P6 VSS nmos_slvt nfin=4
NRT1BP DR1B RS1 P6 VREG pmos_slvt nfin=4
NRT2AN DR2A RSB2 P4 VSS nmos_slvt nfin=4
NRT2AP DR2A RS2 P4 VREG pmos_slvt nfin=4
NRT2BN DR2B RSB2 P0 VSS nmos_slvt nfin=4
NRT2BP DR2B RS2 P0 VREG pmos_slvt nfin=4

* dummy buffers
* 16 fins rvt: gate copy of the mixer's input inverters
NDL0AN DYL0A DL0A VSS VSS nmos_rvt nfin=16
NDL0AP DYL0A DL0A VREG VREG pmos_rvt nfin=16
NDL0BN DYL0B DL0B VSS VSS nmos_rvt nfin=16
NDL0BP DYL0B DL0B VREG VREG pmos_rvt nfin=16
NDL1AN DYL1A DL1A VSS VSS nmos_rvt nfin=16
NDL1AP DYL1A DL1A VREG VREG pmos_rvt nfin=16
NDL1BN DYL1B DL1B VSS VSS nmos_rvt nfin=16
NDL1BP DYL1B DL1B VREG VREG pmos_rvt nfin=16
NDL2AN DYL2A DL2A VSS VSS nmos_rvt nfin=16
NDL2AP DYL2A DL2A VREG VREG pmos_rvt nfin=16
NDL2BN DYL2B DL2B VSS VSS nmos_rvt nfin=16
NDL2BP DYL2B DL2B VREG VREG pmos_rvt nfin=16
NDR0AN DYR0A DR0A VSS VSS nmos_rvt nfin=16
NDR0AP DYR0A DR0A VREG VREG pmos_rvt nfin=16
NDR0BN DYR0B DR0B VSS VSS nmos_rvt nfin=16
NDR0BP DYR0B DR0B VREG VREG pmos_rvt nfin=16
NDR1AN DYR1A DR1A VSS VSS nmos_rvt nfin=16
NDR1AP DYR1A DR1A VREG VREG pmos_rvt nfin=16
NDR1BN DYR1B DR1B VSS VSS nmos_rvt nfin=16
NDR1BP DYR1B DR1B VREG VREG pmos_rvt nfin=16
NDR2AN DYR2A DR2A VSS VSS nmos_rvt nfin=16
NDR2AP DYR2A DR2A VREG VREG pmos_rvt nfin=16
NDR2BN DYR2B DR2B VSS VSS nmos_rvt nfin=16
NDR2BP DYR2B DR2B VREG VREG pmos_rvt nfin=16

* duty mode rail hold
* 2 fins lvt: holds RF high and RFB low against the off switches
NHRF RF DMB VREG VREG pmos_lvt nfin=2
NHRFB RFB DM VSS VSS nmos_lvt nfin=2
* same devices on the lo pair, always off, so both ports carry the same load
NHLO LO VREG VREG VREG pmos_lvt nfin=2
NHLOB LOB VSS VSS VSS nmos_lvt nfin=2

* bleeds
* A gate left floating by an open switch would rest near mid-rail and draw current, so every
* switched node is held toward VSS. The same resistor sits on the real and the dummy side.
Rbl_lo LO VSS {200k*rfac}
Rbl_lob LOB VSS {200k*rfac}
Rbl_rf RF VSS {200k*rfac}
Rbl_rfb RFB VSS {200k*rfac}
Rbl_dl0a DL0A VSS {200k*rfac}
Rbl_dl0b DL0B VSS {200k*rfac}
Rbl_dl1a DL1A VSS {200k*rfac}
Rbl_dl1b DL1B VSS {200k*rfac}
Rbl_dl2a DL2A VSS {200k*rfac}
Rbl_dl2b DL2B VSS {200k*rfac}
Rbl_dr0a DR0A VSS {200k*rfac}
Rbl_dr0b DR0B VSS {200k*rfac}
Rbl_dr1a DR1A VSS {200k*rfac}
Rbl_dr1b DR1B VSS {200k*rfac}
Rbl_dr2a DR2A VSS {200k*rfac}
Rbl_dr2b DR2B VSS {200k*rfac}

Cw_lsb0 LSB0 VSS {cwire}
Cw_lsb1 LSB1 VSS {cwire}
Cw_lsb2 LSB2 VSS {cwire}
Cw_rsb0 RSB0 VSS {cwire}
Cw_rsb1 RSB1 VSS {cwire}
Cw_rsb2 RSB2 VSS {cwire}
Cw_dmb DMB VSS {cwire}
Cw_lo LO VSS {cwire}
Cw_lob LOB VSS {cwire}
Cw_rf RF VSS {cwire}
Cw_rfb RFB VSS {cwire}
Cw_dl0a DL0A VSS {cwire}
Cw_dl0b DL0B VSS {cwire}
Cw_dl1a DL1A VSS {cwire}
Cw_dl1b DL1B VSS {cwire}
Cw_dl2a DL2A VSS {cwire}
Cw_dl2b DL2B VSS {cwire}
Cw_dr0a DR0A VSS {cwire}
Cw_dr0b DR0B VSS {cwire}
Cw_dr1a DR1A VSS {cwire}
Cw_dr1b DR1B VSS {cwire}
Cw_dr2a DR2A VSS {cwire}
Cw_dr2b DR2B VSS {cwire}
Cw_dyl0a DYL0A VSS {cwire}
Cw_dyl0b DYL0B VSS {cwire}
Cw_dyl1a DYL1A VSS {cwire}
Cw_dyl1b DYL1B VSS {cwire}
Cw_dyl2a DYL2A VSS {cwire}
Cw_dyl2b DYL2B VSS {cwire}
Cw_dyr0a DYR0A VSS {cwire}
Cw_dyr0b DYR0B VSS {cwire}
Cw_dyr1a DYR1A VSS {cwire}
Cw_dyr1b DYR1B VSS {cwire}
Cw_dyr2a DYR2A VSS {cwire}
Cw_dyr2b DYR2B VSS {cwire}
.ends
