phase interpolator on the line, through the output buffer
* By hand: python3 benches/pi.py --params DIR --deck pi runs the supply search, writes DIR/params.inc
* and DIR/controls.inc (the code sequence) and stops, then cd DIR && ngspice ROOT/benches/pi.sp
* parameters: vreg band tstop
.include params.inc

.param period=312.5p edge=25p

* The tri-state stacks and latches leave nodes between off devices, and the operating point did not
* converge at ff, -40 C, even with shunts on every node. The run starts from zero (uic) with the
* supplies ramped over 200 ps.
VDD VDD 0 PWL(0 0 200p {vdd})
VREG VREG 0 PWL(0 0 200p {vreg})

* the line at VREG swing through 50 ohm, in band
VSCK SCK 0 PULSE(0 {vreg} {period/2} {edge} {edge} {period/2-edge} {period})
RSCK SCK CK 50
VSCKB SCKB 0 PULSE({vreg} 0 {period/2} {edge} {edge} {period/2-edge} {period})
RSCKB SCKB CKB 50
VBT1 BT1 0 {band >= 1 ? vdd : 0}
VBT2 BT2 0 {band >= 2 ? vdd : 0}
VBT3 BT3 0 {band >= 3 ? vdd : 0}
XLINE CK CKB L LB P0 P1 P2 P3 P4 P5 P6 P7 BT1 BT2 BT3 0 0 0 0 VDD 0 0 0 0 VDD VREG 0 dline

* mixer LO and RF inputs, and the sampler
NMPL MXL L VREG VREG pmos_rvt nfin=2
NMNL MXL L 0 0 nmos_rvt nfin=2
CWMXL MXL 0 {cwire}
NMPLB MXLB LB VREG VREG pmos_rvt nfin=2
NMNLB MXLB LB 0 0 nmos_rvt nfin=2
CWMXLB MXLB 0 {cwire}
NMPP2 MXP2 P2 VREG VREG pmos_rvt nfin=2
NMNP2 MXP2 P2 0 0 nmos_rvt nfin=2
CWMXP2 MXP2 0 {cwire}
NMPP6 MXP6 P6 VREG VREG pmos_rvt nfin=2
NMNP6 MXP6 P6 0 0 nmos_rvt nfin=2
CWMXP6 MXP6 0 {cwire}
XFLS L P1 P3 S45 S135 VDD VREG 0 flsamp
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

* interpolator controls at VDD level, one code after the other
.include controls.inc

XPI P0 P1 P2 P3 P4 P5 P6 P7 PA0 PA1 PA2 PA3 PAB0 PAB1 PAB2 PAB3 PB0 PB1 PB2 PB3 PBB0 PBB1 PBB2 PBB3 W0 W1 W2 W3
+ W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 WB0 WB1 WB2 WB3 WB4 WB5 WB6 WB7 WB8 WB9 WB10 WB11 WB12 WB13 WB14 WB15 OUT VREG 0 pi
XOB OUT CKOUT VDD VREG 0 obuf
CLOAD CKOUT 0 20f

* 3 ps moved inl_ps and min_step_ps by under 0.01 ps against 2 ps at tt and ff and saves 17 to 20%
* of the CPU. 4 ps moved the ff INL by 0.043 ps, more than a tenth of its 0.34 ps margin.
.options method=trap
.tran 1p {tstop} 0 3p uic

.control
run
wrdata pi.dat v(L) v(OUT) v(XPI.MIX)
echo habqdll_done
.endc
.end
