.subckt habqdll CKIN_P CKIN_N CKOUT RSTB CKDIV CMP S45 S135
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 SB16
+ FB0 FB1 FB2 FB3 FB4 FB5 FB6 FB7 FB8
+ LDO_EN BT1 BT2 BT3 T0 T1 T2 T3 T4 T5 T6 TMODE
+ LS0 LS1 LS2 RS0 RS1 RS2 DM HT0 HT1 HT2 HT3 HT4 DT0 DT1 DT2 DT3 DT4
+ PA0 PA1 PA2 PA3 PAB0 PAB1 PAB2 PAB3 PB0 PB1 PB2 PB3 PBB0 PBB1 PBB2 PBB3
+ W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15
+ WB0 WB1 WB2 WB3 WB4 WB5 WB6 WB7 WB8 WB9 WB10 WB11 WB12 WB13 WB14 WB15
+ VDD VSS

* clock in
xrx CKIN_P CKIN_N CK CKB CKD VDD VREG VSS rx
xdiv CKD RSTB CKDIV VDD VSS div16

* supply of the line
xdac SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 SB16
+ FB0 FB1 FB2 FB3 FB4 FB5 FB6 FB7 FB8 LDO_EN VREF VDD VSS rdac
xldo VREF LDO_EN VREG VDD VSS ldo

* line
xline CK CKB L LB P0 P1 P2 P3 P4 P5 P6 P7 BT1 BT2 BT3
+ HT0 HT1 HT2 HT3 HT4 DT0 DT1 DT2 DT3 DT4 VREG VSS dline

* quadrature detector
xsel L LB P2 P6 P4 P0 LS0 LS1 LS2 RS0 RS1 RS2 DM LO LOB RF RFB VREG VSS dsel
xmix LO LOB RF RFB TMODE MXP MXN VREG VSS mixer
xlpf MXP MXN FLP FLN VSS lpf
xcmp FLP FLN CKDIV T0 T1 T2 T3 T4 T5 T6 CMP CMPB VDD VSS sacomp

* harmonic-lock sampler
xfls L P1 P3 S45 S135 VDD VREG VSS flsamp

* interpolator and output
xpi P0 P1 P2 P3 P4 P5 P6 P7
+ PA0 PA1 PA2 PA3 PAB0 PAB1 PAB2 PAB3 PB0 PB1 PB2 PB3 PBB0 PBB1 PBB2 PBB3
+ W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15
+ WB0 WB1 WB2 WB3 WB4 WB5 WB6 WB7 WB8 WB9 WB10 WB11 WB12 WB13 WB14 WB15 PIOUT VREG VSS pi
xobuf PIOUT CKOUT VDD VREG VSS obuf
.ends
