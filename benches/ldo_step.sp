regulator code steps, receiver and line as load
* By hand: python3 benches/ldo_step.py --params DIR --deck ldo_step runs the bench up to this deck,
* writes DIR/params.inc and DIR/start.inc (the starting state) and stops, then
* cd DIR && ngspice ROOT/benches/ldo_step.sp
* parameters: c0 c1 c2 first spacing tstop
.include params.inc

* code c0 from the start, c1 from first on and c2 from first + spacing on, with 20 ps driver edges
* (a run of two codes ends at first + spacing)
.param edge=20p t1={first} t2={first+spacing}
.func seg(c) {floor(c/8)}
.func tap(c) {seg(c) - 2*floor(seg(c)/2) == 0 ? c - 8*seg(c) : 8 - c + 8*seg(c)}
.func sblevel(k, c) {seg(c) == k || seg(c) + 1 == k ? 0 : vdd}
.func fblevel(k, c) {tap(c) == k ? 0 : vdd}

Vdd VDD 0 {vdd}

Xdac SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 SB16
+ FB0 FB1 FB2 FB3 FB4 FB5 FB6 FB7 FB8 EN VREF VDD 0 rdac
Xldo VREF EN VREG VDD 0 ldo
Ren EN VDD 100

* receiver and line at 3.2 GHz, band 0, a gate pair on every tap
Vckp SP 0 PULSE(0.3 0.6 0 25p 25p 131.25p 312.5p)
Vckn SN 0 PULSE(0.6 0.3 0 25p 25p 131.25p 312.5p)
Rckp SP CKIN_P 50
Rckn SN CKIN_N 50
Xrx CKIN_P CKIN_N CK CKB CKD VDD VREG 0 rx
Xline CK CKB L LB P0 P1 P2 P3 P4 P5 P6 P7 BT1 BT2 BT3 0 0 0 0 VDD 0 0 0 0 VDD VREG 0 dline
Rbt1 BT1 0 100
Rbt2 BT2 0 100
Rbt3 BT3 0 100
Nlp_L Y_L L VREG VREG pmos_rvt nfin=2
Nln_L Y_L L 0 0 nmos_rvt nfin=2
Cly_L Y_L 0 {cwire}
Nlp_LB Y_LB LB VREG VREG pmos_rvt nfin=2
Nln_LB Y_LB LB 0 0 nmos_rvt nfin=2
Cly_LB Y_LB 0 {cwire}
Nlp_P0 Y_P0 P0 VREG VREG pmos_rvt nfin=2
Nln_P0 Y_P0 P0 0 0 nmos_rvt nfin=2
Cly_P0 Y_P0 0 {cwire}
Nlp_P1 Y_P1 P1 VREG VREG pmos_rvt nfin=2
Nln_P1 Y_P1 P1 0 0 nmos_rvt nfin=2
Cly_P1 Y_P1 0 {cwire}
Nlp_P2 Y_P2 P2 VREG VREG pmos_rvt nfin=2
Nln_P2 Y_P2 P2 0 0 nmos_rvt nfin=2
Cly_P2 Y_P2 0 {cwire}
Nlp_P3 Y_P3 P3 VREG VREG pmos_rvt nfin=2
Nln_P3 Y_P3 P3 0 0 nmos_rvt nfin=2
Cly_P3 Y_P3 0 {cwire}
Nlp_P4 Y_P4 P4 VREG VREG pmos_rvt nfin=2
Nln_P4 Y_P4 P4 0 0 nmos_rvt nfin=2
Cly_P4 Y_P4 0 {cwire}
Nlp_P5 Y_P5 P5 VREG VREG pmos_rvt nfin=2
Nln_P5 Y_P5 P5 0 0 nmos_rvt nfin=2
Cly_P5 Y_P5 0 {cwire}
Nlp_P6 Y_P6 P6 VREG VREG pmos_rvt nfin=2
Nln_P6 Y_P6 P6 0 0 nmos_rvt nfin=2
Cly_P6 Y_P6 0 {cwire}
Nlp_P7 Y_P7 P7 VREG VREG pmos_rvt nfin=2
Nln_P7 Y_P7 P7 0 0 nmos_rvt nfin=2
Cly_P7 Y_P7 0 {cwire}
* the detector's input buffers added 56 fins of gate to every tap and the line's fixed loads gave
* them back, so the taps the selector reads carry them here
Ndet_L_n DL L 0 0 nmos_rvt nfin=28
Ndet_L_p DL L VREG VREG pmos_rvt nfin=28
Cw_DL DL 0 {cwire}
Ndet_LB_n DLB LB 0 0 nmos_rvt nfin=28
Ndet_LB_p DLB LB VREG VREG pmos_rvt nfin=28
Cw_DLB DLB 0 {cwire}
Ndet_P2_n DP2 P2 0 0 nmos_rvt nfin=28
Ndet_P2_p DP2 P2 VREG VREG pmos_rvt nfin=28
Cw_DP2 DP2 0 {cwire}
Ndet_P6_n DP6 P6 0 0 nmos_rvt nfin=28
Ndet_P6_p DP6 P6 VREG VREG pmos_rvt nfin=28
Cw_DP6 DP6 0 {cwire}
Ndet_P4_n DP4 P4 0 0 nmos_rvt nfin=28
Ndet_P4_p DP4 P4 VREG VREG pmos_rvt nfin=28
Cw_DP4 DP4 0 {cwire}
Ndet_P0_n DP0 P0 0 0 nmos_rvt nfin=28
Ndet_P0_p DP0 P0 VREG VREG pmos_rvt nfin=28
Cw_DP0 DP0 0 {cwire}
Nckdp YCKD CKD VDD VDD pmos_rvt nfin=2
Nckdn YCKD CKD 0 0 nmos_rvt nfin=2
Cyckd YCKD 0 {cwire}

* logic drivers, 100 ohm each
V_SB0 D_SB0 0 PWL(0 {sblevel(0, c0)} {t1} {sblevel(0, c0)} {t1+edge} {sblevel(0, c1)} {t2} {sblevel(0, c1)} {t2+edge} {sblevel(0, c2)})
R_SB0 SB0 D_SB0 100
V_SB1 D_SB1 0 PWL(0 {sblevel(1, c0)} {t1} {sblevel(1, c0)} {t1+edge} {sblevel(1, c1)} {t2} {sblevel(1, c1)} {t2+edge} {sblevel(1, c2)})
R_SB1 SB1 D_SB1 100
V_SB2 D_SB2 0 PWL(0 {sblevel(2, c0)} {t1} {sblevel(2, c0)} {t1+edge} {sblevel(2, c1)} {t2} {sblevel(2, c1)} {t2+edge} {sblevel(2, c2)})
R_SB2 SB2 D_SB2 100
V_SB3 D_SB3 0 PWL(0 {sblevel(3, c0)} {t1} {sblevel(3, c0)} {t1+edge} {sblevel(3, c1)} {t2} {sblevel(3, c1)} {t2+edge} {sblevel(3, c2)})
R_SB3 SB3 D_SB3 100
V_SB4 D_SB4 0 PWL(0 {sblevel(4, c0)} {t1} {sblevel(4, c0)} {t1+edge} {sblevel(4, c1)} {t2} {sblevel(4, c1)} {t2+edge} {sblevel(4, c2)})
R_SB4 SB4 D_SB4 100
V_SB5 D_SB5 0 PWL(0 {sblevel(5, c0)} {t1} {sblevel(5, c0)} {t1+edge} {sblevel(5, c1)} {t2} {sblevel(5, c1)} {t2+edge} {sblevel(5, c2)})
R_SB5 SB5 D_SB5 100
V_SB6 D_SB6 0 PWL(0 {sblevel(6, c0)} {t1} {sblevel(6, c0)} {t1+edge} {sblevel(6, c1)} {t2} {sblevel(6, c1)} {t2+edge} {sblevel(6, c2)})
R_SB6 SB6 D_SB6 100
V_SB7 D_SB7 0 PWL(0 {sblevel(7, c0)} {t1} {sblevel(7, c0)} {t1+edge} {sblevel(7, c1)} {t2} {sblevel(7, c1)} {t2+edge} {sblevel(7, c2)})
R_SB7 SB7 D_SB7 100
V_SB8 D_SB8 0 PWL(0 {sblevel(8, c0)} {t1} {sblevel(8, c0)} {t1+edge} {sblevel(8, c1)} {t2} {sblevel(8, c1)} {t2+edge} {sblevel(8, c2)})
R_SB8 SB8 D_SB8 100
V_SB9 D_SB9 0 PWL(0 {sblevel(9, c0)} {t1} {sblevel(9, c0)} {t1+edge} {sblevel(9, c1)} {t2} {sblevel(9, c1)} {t2+edge} {sblevel(9, c2)})
R_SB9 SB9 D_SB9 100
V_SB10 D_SB10 0 PWL(0 {sblevel(10, c0)} {t1} {sblevel(10, c0)} {t1+edge} {sblevel(10, c1)} {t2} {sblevel(10, c1)} {t2+edge} {sblevel(10, c2)})
R_SB10 SB10 D_SB10 100
V_SB11 D_SB11 0 PWL(0 {sblevel(11, c0)} {t1} {sblevel(11, c0)} {t1+edge} {sblevel(11, c1)} {t2} {sblevel(11, c1)} {t2+edge} {sblevel(11, c2)})
R_SB11 SB11 D_SB11 100
V_SB12 D_SB12 0 PWL(0 {sblevel(12, c0)} {t1} {sblevel(12, c0)} {t1+edge} {sblevel(12, c1)} {t2} {sblevel(12, c1)} {t2+edge} {sblevel(12, c2)})
R_SB12 SB12 D_SB12 100
V_SB13 D_SB13 0 PWL(0 {sblevel(13, c0)} {t1} {sblevel(13, c0)} {t1+edge} {sblevel(13, c1)} {t2} {sblevel(13, c1)} {t2+edge} {sblevel(13, c2)})
R_SB13 SB13 D_SB13 100
V_SB14 D_SB14 0 PWL(0 {sblevel(14, c0)} {t1} {sblevel(14, c0)} {t1+edge} {sblevel(14, c1)} {t2} {sblevel(14, c1)} {t2+edge} {sblevel(14, c2)})
R_SB14 SB14 D_SB14 100
V_SB15 D_SB15 0 PWL(0 {sblevel(15, c0)} {t1} {sblevel(15, c0)} {t1+edge} {sblevel(15, c1)} {t2} {sblevel(15, c1)} {t2+edge} {sblevel(15, c2)})
R_SB15 SB15 D_SB15 100
V_SB16 D_SB16 0 PWL(0 {sblevel(16, c0)} {t1} {sblevel(16, c0)} {t1+edge} {sblevel(16, c1)} {t2} {sblevel(16, c1)} {t2+edge} {sblevel(16, c2)})
R_SB16 SB16 D_SB16 100
V_FB0 D_FB0 0 PWL(0 {fblevel(0, c0)} {t1} {fblevel(0, c0)} {t1+edge} {fblevel(0, c1)} {t2} {fblevel(0, c1)} {t2+edge} {fblevel(0, c2)})
R_FB0 FB0 D_FB0 100
V_FB1 D_FB1 0 PWL(0 {fblevel(1, c0)} {t1} {fblevel(1, c0)} {t1+edge} {fblevel(1, c1)} {t2} {fblevel(1, c1)} {t2+edge} {fblevel(1, c2)})
R_FB1 FB1 D_FB1 100
V_FB2 D_FB2 0 PWL(0 {fblevel(2, c0)} {t1} {fblevel(2, c0)} {t1+edge} {fblevel(2, c1)} {t2} {fblevel(2, c1)} {t2+edge} {fblevel(2, c2)})
R_FB2 FB2 D_FB2 100
V_FB3 D_FB3 0 PWL(0 {fblevel(3, c0)} {t1} {fblevel(3, c0)} {t1+edge} {fblevel(3, c1)} {t2} {fblevel(3, c1)} {t2+edge} {fblevel(3, c2)})
R_FB3 FB3 D_FB3 100
V_FB4 D_FB4 0 PWL(0 {fblevel(4, c0)} {t1} {fblevel(4, c0)} {t1+edge} {fblevel(4, c1)} {t2} {fblevel(4, c1)} {t2+edge} {fblevel(4, c2)})
R_FB4 FB4 D_FB4 100
V_FB5 D_FB5 0 PWL(0 {fblevel(5, c0)} {t1} {fblevel(5, c0)} {t1+edge} {fblevel(5, c1)} {t2} {fblevel(5, c1)} {t2+edge} {fblevel(5, c2)})
R_FB5 FB5 D_FB5 100
V_FB6 D_FB6 0 PWL(0 {fblevel(6, c0)} {t1} {fblevel(6, c0)} {t1+edge} {fblevel(6, c1)} {t2} {fblevel(6, c1)} {t2+edge} {fblevel(6, c2)})
R_FB6 FB6 D_FB6 100
V_FB7 D_FB7 0 PWL(0 {fblevel(7, c0)} {t1} {fblevel(7, c0)} {t1+edge} {fblevel(7, c1)} {t2} {fblevel(7, c1)} {t2+edge} {fblevel(7, c2)})
R_FB7 FB7 D_FB7 100
V_FB8 D_FB8 0 PWL(0 {fblevel(8, c0)} {t1} {fblevel(8, c0)} {t1+edge} {fblevel(8, c1)} {t2} {fblevel(8, c1)} {t2+edge} {fblevel(8, c2)})
R_FB8 FB8 D_FB8 100

* The line's latches have no reliable operating point, so the run starts with uic from the
* blocks' states and complementary tap levels, and the clock sets the rest of the line.
.include start.inc

.options method=trap
.tran 2p {tstop} 0 2p uic

.control
run
wrdata step.txt v(VDD) v(VREG) v(VREF)
echo habqdll_done
.endc
.end
