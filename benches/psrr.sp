regulator supply rejection, receiver and line as load
* By hand: python3 benches/psrr.py --params DIR --deck psrr runs the bench up to this deck, writes
* DIR/params.inc and DIR/start.inc (the starting state) and stops, then
* cd DIR && ngspice ROOT/benches/psrr.sp
* parameters: code tstop
.include params.inc

* select pins driven low (closed) for a code: segments seg and seg + 1, and the fine tap, which runs
* backwards in odd segments
.func seg(c) {floor(c/8)}
.func tap(c) {seg(c) - 2*floor(seg(c)/2) == 0 ? c - 8*seg(c) : 8 - c + 8*seg(c)}
.func sbon(k, c) {seg(c) == k || seg(c) + 1 == k}
.func fbon(k, c) {tap(c) == k}

* 30 mV peak to peak at 100 MHz on VDD
Vdd VDD 0 SIN({vdd} 0.015 1e+08 0 0 0)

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

* logic drivers as 100 ohm to VDD or VSS, 100 Mohm when off
Rhi_SB0 SB0 VDD {sbon(0, code) ? 1e8 : 100}
Rlo_SB0 SB0 0 {sbon(0, code) ? 100 : 1e8}
Rhi_SB1 SB1 VDD {sbon(1, code) ? 1e8 : 100}
Rlo_SB1 SB1 0 {sbon(1, code) ? 100 : 1e8}
Rhi_SB2 SB2 VDD {sbon(2, code) ? 1e8 : 100}
Rlo_SB2 SB2 0 {sbon(2, code) ? 100 : 1e8}
Rhi_SB3 SB3 VDD {sbon(3, code) ? 1e8 : 100}
Rlo_SB3 SB3 0 {sbon(3, code) ? 100 : 1e8}
Rhi_SB4 SB4 VDD {sbon(4, code) ? 1e8 : 100}
Rlo_SB4 SB4 0 {sbon(4, code) ? 100 : 1e8}
Rhi_SB5 SB5 VDD {sbon(5, code) ? 1e8 : 100}
Rlo_SB5 SB5 0 {sbon(5, code) ? 100 : 1e8}
Rhi_SB6 SB6 VDD {sbon(6, code) ? 1e8 : 100}
Rlo_SB6 SB6 0 {sbon(6, code) ? 100 : 1e8}
Rhi_SB7 SB7 VDD {sbon(7, code) ? 1e8 : 100}
Rlo_SB7 SB7 0 {sbon(7, code) ? 100 : 1e8}
Rhi_SB8 SB8 VDD {sbon(8, code) ? 1e8 : 100}
Rlo_SB8 SB8 0 {sbon(8, code) ? 100 : 1e8}
Rhi_SB9 SB9 VDD {sbon(9, code) ? 1e8 : 100}
Rlo_SB9 SB9 0 {sbon(9, code) ? 100 : 1e8}
Rhi_SB10 SB10 VDD {sbon(10, code) ? 1e8 : 100}
Rlo_SB10 SB10 0 {sbon(10, code) ? 100 : 1e8}
Rhi_SB11 SB11 VDD {sbon(11, code) ? 1e8 : 100}
Rlo_SB11 SB11 0 {sbon(11, code) ? 100 : 1e8}
Rhi_SB12 SB12 VDD {sbon(12, code) ? 1e8 : 100}
Rlo_SB12 SB12 0 {sbon(12, code) ? 100 : 1e8}
Rhi_SB13 SB13 VDD {sbon(13, code) ? 1e8 : 100}
Rlo_SB13 SB13 0 {sbon(13, code) ? 100 : 1e8}
Rhi_SB14 SB14 VDD {sbon(14, code) ? 1e8 : 100}
Rlo_SB14 SB14 0 {sbon(14, code) ? 100 : 1e8}
Rhi_SB15 SB15 VDD {sbon(15, code) ? 1e8 : 100}
Rlo_SB15 SB15 0 {sbon(15, code) ? 100 : 1e8}
Rhi_SB16 SB16 VDD {sbon(16, code) ? 1e8 : 100}
Rlo_SB16 SB16 0 {sbon(16, code) ? 100 : 1e8}
Rhi_FB0 FB0 VDD {fbon(0, code) ? 1e8 : 100}
Rlo_FB0 FB0 0 {fbon(0, code) ? 100 : 1e8}
Rhi_FB1 FB1 VDD {fbon(1, code) ? 1e8 : 100}
Rlo_FB1 FB1 0 {fbon(1, code) ? 100 : 1e8}
Rhi_FB2 FB2 VDD {fbon(2, code) ? 1e8 : 100}
Rlo_FB2 FB2 0 {fbon(2, code) ? 100 : 1e8}
Rhi_FB3 FB3 VDD {fbon(3, code) ? 1e8 : 100}
Rlo_FB3 FB3 0 {fbon(3, code) ? 100 : 1e8}
Rhi_FB4 FB4 VDD {fbon(4, code) ? 1e8 : 100}
Rlo_FB4 FB4 0 {fbon(4, code) ? 100 : 1e8}
Rhi_FB5 FB5 VDD {fbon(5, code) ? 1e8 : 100}
Rlo_FB5 FB5 0 {fbon(5, code) ? 100 : 1e8}
Rhi_FB6 FB6 VDD {fbon(6, code) ? 1e8 : 100}
Rlo_FB6 FB6 0 {fbon(6, code) ? 100 : 1e8}
Rhi_FB7 FB7 VDD {fbon(7, code) ? 1e8 : 100}
Rlo_FB7 FB7 0 {fbon(7, code) ? 100 : 1e8}
Rhi_FB8 FB8 VDD {fbon(8, code) ? 1e8 : 100}
Rlo_FB8 FB8 0 {fbon(8, code) ? 100 : 1e8}

* The line's latches have no reliable operating point, so the run starts with uic from the
* blocks' states and complementary tap levels, and the clock sets the rest of the line.
.include start.inc

* 4 ps moved every ripple figure by under 0.02 mV against 2 ps at tt and ss and halves the CPU
.options method=trap
.tran 4p {tstop} 0 4p uic

.control
run
wrdata ripple.txt v(VDD) v(VREG) v(VREF)
echo habqdll_done
.endc
.end
