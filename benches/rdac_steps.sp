reference DAC and regulator, one-LSB steps of the code
* By hand: python3 benches/rdac.py --params DIR --deck rdac_steps runs the bench up to this deck, writes
* DIR/params.inc and DIR/start.inc and stops, then cd DIR && ngspice ROOT/benches/rdac_steps.sp
* parameters: c0 c1 c2 c3 c4 c5 first spacing tstop
.include params.inc

* code c0 from the start and code ck from first + (k - 1) * spacing on, with 20 ps driver edges
.param edge=20p t1={first} t2={first+spacing} t3={first+2*spacing} t4={first+3*spacing}
+ t5={first+4*spacing}
.func seg(c) {floor(c/8)}
.func tap(c) {seg(c) - 2*floor(seg(c)/2) == 0 ? c - 8*seg(c) : 8 - c + 8*seg(c)}
.func sblevel(k, c) {seg(c) == k || seg(c) + 1 == k ? 0 : vdd}
.func fblevel(k, c) {tap(c) == k ? 0 : vdd}

Vdd VDD 0 {vdd}
Xdac SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 SB16
+ FB0 FB1 FB2 FB3 FB4 FB5 FB6 FB7 FB8 EN VREF VDD 0 rdac
Xldo VREF EN VREG VDD 0 ldo
Ren EN VDD 100

* VREG load while the line is absent: 175 ohm draws 3.0 mA at the top code at ss
Rload VREG 0 175

* logic drivers, 100 ohm each
V_SB0 D_SB0 0 PWL(0 {sblevel(0, c0)} {t1} {sblevel(0, c0)} {t1+edge} {sblevel(0, c1)} {t2} {sblevel(0, c1)} {t2+edge} {sblevel(0, c2)} {t3} {sblevel(0, c2)} {t3+edge} {sblevel(0, c3)} {t4} {sblevel(0, c3)} {t4+edge} {sblevel(0, c4)} {t5} {sblevel(0, c4)} {t5+edge} {sblevel(0, c5)})
R_SB0 SB0 D_SB0 100
V_SB1 D_SB1 0 PWL(0 {sblevel(1, c0)} {t1} {sblevel(1, c0)} {t1+edge} {sblevel(1, c1)} {t2} {sblevel(1, c1)} {t2+edge} {sblevel(1, c2)} {t3} {sblevel(1, c2)} {t3+edge} {sblevel(1, c3)} {t4} {sblevel(1, c3)} {t4+edge} {sblevel(1, c4)} {t5} {sblevel(1, c4)} {t5+edge} {sblevel(1, c5)})
R_SB1 SB1 D_SB1 100
V_SB2 D_SB2 0 PWL(0 {sblevel(2, c0)} {t1} {sblevel(2, c0)} {t1+edge} {sblevel(2, c1)} {t2} {sblevel(2, c1)} {t2+edge} {sblevel(2, c2)} {t3} {sblevel(2, c2)} {t3+edge} {sblevel(2, c3)} {t4} {sblevel(2, c3)} {t4+edge} {sblevel(2, c4)} {t5} {sblevel(2, c4)} {t5+edge} {sblevel(2, c5)})
R_SB2 SB2 D_SB2 100
V_SB3 D_SB3 0 PWL(0 {sblevel(3, c0)} {t1} {sblevel(3, c0)} {t1+edge} {sblevel(3, c1)} {t2} {sblevel(3, c1)} {t2+edge} {sblevel(3, c2)} {t3} {sblevel(3, c2)} {t3+edge} {sblevel(3, c3)} {t4} {sblevel(3, c3)} {t4+edge} {sblevel(3, c4)} {t5} {sblevel(3, c4)} {t5+edge} {sblevel(3, c5)})
R_SB3 SB3 D_SB3 100
V_SB4 D_SB4 0 PWL(0 {sblevel(4, c0)} {t1} {sblevel(4, c0)} {t1+edge} {sblevel(4, c1)} {t2} {sblevel(4, c1)} {t2+edge} {sblevel(4, c2)} {t3} {sblevel(4, c2)} {t3+edge} {sblevel(4, c3)} {t4} {sblevel(4, c3)} {t4+edge} {sblevel(4, c4)} {t5} {sblevel(4, c4)} {t5+edge} {sblevel(4, c5)})
R_SB4 SB4 D_SB4 100
V_SB5 D_SB5 0 PWL(0 {sblevel(5, c0)} {t1} {sblevel(5, c0)} {t1+edge} {sblevel(5, c1)} {t2} {sblevel(5, c1)} {t2+edge} {sblevel(5, c2)} {t3} {sblevel(5, c2)} {t3+edge} {sblevel(5, c3)} {t4} {sblevel(5, c3)} {t4+edge} {sblevel(5, c4)} {t5} {sblevel(5, c4)} {t5+edge} {sblevel(5, c5)})
R_SB5 SB5 D_SB5 100
V_SB6 D_SB6 0 PWL(0 {sblevel(6, c0)} {t1} {sblevel(6, c0)} {t1+edge} {sblevel(6, c1)} {t2} {sblevel(6, c1)} {t2+edge} {sblevel(6, c2)} {t3} {sblevel(6, c2)} {t3+edge} {sblevel(6, c3)} {t4} {sblevel(6, c3)} {t4+edge} {sblevel(6, c4)} {t5} {sblevel(6, c4)} {t5+edge} {sblevel(6, c5)})
R_SB6 SB6 D_SB6 100
V_SB7 D_SB7 0 PWL(0 {sblevel(7, c0)} {t1} {sblevel(7, c0)} {t1+edge} {sblevel(7, c1)} {t2} {sblevel(7, c1)} {t2+edge} {sblevel(7, c2)} {t3} {sblevel(7, c2)} {t3+edge} {sblevel(7, c3)} {t4} {sblevel(7, c3)} {t4+edge} {sblevel(7, c4)} {t5} {sblevel(7, c4)} {t5+edge} {sblevel(7, c5)})
R_SB7 SB7 D_SB7 100
V_SB8 D_SB8 0 PWL(0 {sblevel(8, c0)} {t1} {sblevel(8, c0)} {t1+edge} {sblevel(8, c1)} {t2} {sblevel(8, c1)} {t2+edge} {sblevel(8, c2)} {t3} {sblevel(8, c2)} {t3+edge} {sblevel(8, c3)} {t4} {sblevel(8, c3)} {t4+edge} {sblevel(8, c4)} {t5} {sblevel(8, c4)} {t5+edge} {sblevel(8, c5)})
R_SB8 SB8 D_SB8 100
V_SB9 D_SB9 0 PWL(0 {sblevel(9, c0)} {t1} {sblevel(9, c0)} {t1+edge} {sblevel(9, c1)} {t2} {sblevel(9, c1)} {t2+edge} {sblevel(9, c2)} {t3} {sblevel(9, c2)} {t3+edge} {sblevel(9, c3)} {t4} {sblevel(9, c3)} {t4+edge} {sblevel(9, c4)} {t5} {sblevel(9, c4)} {t5+edge} {sblevel(9, c5)})
R_SB9 SB9 D_SB9 100
V_SB10 D_SB10 0 PWL(0 {sblevel(10, c0)} {t1} {sblevel(10, c0)} {t1+edge} {sblevel(10, c1)} {t2} {sblevel(10, c1)} {t2+edge} {sblevel(10, c2)} {t3} {sblevel(10, c2)} {t3+edge} {sblevel(10, c3)} {t4} {sblevel(10, c3)} {t4+edge} {sblevel(10, c4)} {t5} {sblevel(10, c4)} {t5+edge} {sblevel(10, c5)})
R_SB10 SB10 D_SB10 100
V_SB11 D_SB11 0 PWL(0 {sblevel(11, c0)} {t1} {sblevel(11, c0)} {t1+edge} {sblevel(11, c1)} {t2} {sblevel(11, c1)} {t2+edge} {sblevel(11, c2)} {t3} {sblevel(11, c2)} {t3+edge} {sblevel(11, c3)} {t4} {sblevel(11, c3)} {t4+edge} {sblevel(11, c4)} {t5} {sblevel(11, c4)} {t5+edge} {sblevel(11, c5)})
R_SB11 SB11 D_SB11 100
V_SB12 D_SB12 0 PWL(0 {sblevel(12, c0)} {t1} {sblevel(12, c0)} {t1+edge} {sblevel(12, c1)} {t2} {sblevel(12, c1)} {t2+edge} {sblevel(12, c2)} {t3} {sblevel(12, c2)} {t3+edge} {sblevel(12, c3)} {t4} {sblevel(12, c3)} {t4+edge} {sblevel(12, c4)} {t5} {sblevel(12, c4)} {t5+edge} {sblevel(12, c5)})
R_SB12 SB12 D_SB12 100
V_SB13 D_SB13 0 PWL(0 {sblevel(13, c0)} {t1} {sblevel(13, c0)} {t1+edge} {sblevel(13, c1)} {t2} {sblevel(13, c1)} {t2+edge} {sblevel(13, c2)} {t3} {sblevel(13, c2)} {t3+edge} {sblevel(13, c3)} {t4} {sblevel(13, c3)} {t4+edge} {sblevel(13, c4)} {t5} {sblevel(13, c4)} {t5+edge} {sblevel(13, c5)})
R_SB13 SB13 D_SB13 100
V_SB14 D_SB14 0 PWL(0 {sblevel(14, c0)} {t1} {sblevel(14, c0)} {t1+edge} {sblevel(14, c1)} {t2} {sblevel(14, c1)} {t2+edge} {sblevel(14, c2)} {t3} {sblevel(14, c2)} {t3+edge} {sblevel(14, c3)} {t4} {sblevel(14, c3)} {t4+edge} {sblevel(14, c4)} {t5} {sblevel(14, c4)} {t5+edge} {sblevel(14, c5)})
R_SB14 SB14 D_SB14 100
V_SB15 D_SB15 0 PWL(0 {sblevel(15, c0)} {t1} {sblevel(15, c0)} {t1+edge} {sblevel(15, c1)} {t2} {sblevel(15, c1)} {t2+edge} {sblevel(15, c2)} {t3} {sblevel(15, c2)} {t3+edge} {sblevel(15, c3)} {t4} {sblevel(15, c3)} {t4+edge} {sblevel(15, c4)} {t5} {sblevel(15, c4)} {t5+edge} {sblevel(15, c5)})
R_SB15 SB15 D_SB15 100
V_SB16 D_SB16 0 PWL(0 {sblevel(16, c0)} {t1} {sblevel(16, c0)} {t1+edge} {sblevel(16, c1)} {t2} {sblevel(16, c1)} {t2+edge} {sblevel(16, c2)} {t3} {sblevel(16, c2)} {t3+edge} {sblevel(16, c3)} {t4} {sblevel(16, c3)} {t4+edge} {sblevel(16, c4)} {t5} {sblevel(16, c4)} {t5+edge} {sblevel(16, c5)})
R_SB16 SB16 D_SB16 100
V_FB0 D_FB0 0 PWL(0 {fblevel(0, c0)} {t1} {fblevel(0, c0)} {t1+edge} {fblevel(0, c1)} {t2} {fblevel(0, c1)} {t2+edge} {fblevel(0, c2)} {t3} {fblevel(0, c2)} {t3+edge} {fblevel(0, c3)} {t4} {fblevel(0, c3)} {t4+edge} {fblevel(0, c4)} {t5} {fblevel(0, c4)} {t5+edge} {fblevel(0, c5)})
R_FB0 FB0 D_FB0 100
V_FB1 D_FB1 0 PWL(0 {fblevel(1, c0)} {t1} {fblevel(1, c0)} {t1+edge} {fblevel(1, c1)} {t2} {fblevel(1, c1)} {t2+edge} {fblevel(1, c2)} {t3} {fblevel(1, c2)} {t3+edge} {fblevel(1, c3)} {t4} {fblevel(1, c3)} {t4+edge} {fblevel(1, c4)} {t5} {fblevel(1, c4)} {t5+edge} {fblevel(1, c5)})
R_FB1 FB1 D_FB1 100
V_FB2 D_FB2 0 PWL(0 {fblevel(2, c0)} {t1} {fblevel(2, c0)} {t1+edge} {fblevel(2, c1)} {t2} {fblevel(2, c1)} {t2+edge} {fblevel(2, c2)} {t3} {fblevel(2, c2)} {t3+edge} {fblevel(2, c3)} {t4} {fblevel(2, c3)} {t4+edge} {fblevel(2, c4)} {t5} {fblevel(2, c4)} {t5+edge} {fblevel(2, c5)})
R_FB2 FB2 D_FB2 100
V_FB3 D_FB3 0 PWL(0 {fblevel(3, c0)} {t1} {fblevel(3, c0)} {t1+edge} {fblevel(3, c1)} {t2} {fblevel(3, c1)} {t2+edge} {fblevel(3, c2)} {t3} {fblevel(3, c2)} {t3+edge} {fblevel(3, c3)} {t4} {fblevel(3, c3)} {t4+edge} {fblevel(3, c4)} {t5} {fblevel(3, c4)} {t5+edge} {fblevel(3, c5)})
R_FB3 FB3 D_FB3 100
V_FB4 D_FB4 0 PWL(0 {fblevel(4, c0)} {t1} {fblevel(4, c0)} {t1+edge} {fblevel(4, c1)} {t2} {fblevel(4, c1)} {t2+edge} {fblevel(4, c2)} {t3} {fblevel(4, c2)} {t3+edge} {fblevel(4, c3)} {t4} {fblevel(4, c3)} {t4+edge} {fblevel(4, c4)} {t5} {fblevel(4, c4)} {t5+edge} {fblevel(4, c5)})
R_FB4 FB4 D_FB4 100
V_FB5 D_FB5 0 PWL(0 {fblevel(5, c0)} {t1} {fblevel(5, c0)} {t1+edge} {fblevel(5, c1)} {t2} {fblevel(5, c1)} {t2+edge} {fblevel(5, c2)} {t3} {fblevel(5, c2)} {t3+edge} {fblevel(5, c3)} {t4} {fblevel(5, c3)} {t4+edge} {fblevel(5, c4)} {t5} {fblevel(5, c4)} {t5+edge} {fblevel(5, c5)})
R_FB5 FB5 D_FB5 100
V_FB6 D_FB6 0 PWL(0 {fblevel(6, c0)} {t1} {fblevel(6, c0)} {t1+edge} {fblevel(6, c1)} {t2} {fblevel(6, c1)} {t2+edge} {fblevel(6, c2)} {t3} {fblevel(6, c2)} {t3+edge} {fblevel(6, c3)} {t4} {fblevel(6, c3)} {t4+edge} {fblevel(6, c4)} {t5} {fblevel(6, c4)} {t5+edge} {fblevel(6, c5)})
R_FB6 FB6 D_FB6 100
V_FB7 D_FB7 0 PWL(0 {fblevel(7, c0)} {t1} {fblevel(7, c0)} {t1+edge} {fblevel(7, c1)} {t2} {fblevel(7, c1)} {t2+edge} {fblevel(7, c2)} {t3} {fblevel(7, c2)} {t3+edge} {fblevel(7, c3)} {t4} {fblevel(7, c3)} {t4+edge} {fblevel(7, c4)} {t5} {fblevel(7, c4)} {t5+edge} {fblevel(7, c5)})
R_FB7 FB7 D_FB7 100
V_FB8 D_FB8 0 PWL(0 {fblevel(8, c0)} {t1} {fblevel(8, c0)} {t1+edge} {fblevel(8, c1)} {t2} {fblevel(8, c1)} {t2+edge} {fblevel(8, c2)} {t3} {fblevel(8, c2)} {t3+edge} {fblevel(8, c3)} {t4} {fblevel(8, c3)} {t4+edge} {fblevel(8, c4)} {t5} {fblevel(8, c4)} {t5+edge} {fblevel(8, c5)})
R_FB8 FB8 D_FB8 100

* the joint operating point, from the DAC and the regulator solved apart
.include start.inc

.options method=trap
.tran 2p {tstop} 0 2p

.control
run
wrdata steps.txt v(VREF) v(VREG)
echo habqdll_done
.endc
.end
