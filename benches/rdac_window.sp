reference DAC and regulator with one seed's mismatch, window ends
* By hand: python3 benches/rdac.py --params DIR --deck rdac_window runs the bench up to this deck, writes
* DIR/params.inc and DIR/seed.inc (the seed's device copies) and stops, then
* cd DIR && ngspice ROOT/benches/rdac_window.sp
* parameters: bottom top regulate held_bottom held_top
.include params.inc
.include seed.inc

* VREF at codes bottom and top, and with regulate at 1 also VREG with the regulator input held at
* held_bottom and held_top
.param code={bottom}
.csparam top={top}
.csparam regulate={regulate}
.csparam held_bottom={held_bottom}
.csparam held_top={held_top}
.func seg(c) {floor(c/8)}
.func tap(c) {seg(c) - 2*floor(seg(c)/2) == 0 ? c - 8*seg(c) : 8 - c + 8*seg(c)}
.func sbon(k, c) {seg(c) == k || seg(c) + 1 == k}
.func fbon(k, c) {tap(c) == k}

Vdd VDD 0 {vdd}
Ren EN VDD 100
Xdac SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 SB16
+ FB0 FB1 FB2 FB3 FB4 FB5 FB6 FB7 FB8 EN VREF VDD 0 rdac_seed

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

Vin VIN 0 0.45
Xldo VIN EN VREG VDD 0 ldo_seed
Rload VREG 0 175

.nodeset v(VREF)=0.49 v(xdac.T16)=0.535 v(xdac.T0)=0.447 v(xdac.E)=0.45 v(xdac.O)=0.46 v(xdac.W)=0.57
+ v(xdac.F)=0.36 v(xdac.TAIL)=0.25 v(xdac.MIR)={vdd-0.17} v(xdac.RG)={vdd-0.17} v(xdac.ENB)=0
* a further start guess, empty unless a failed operating point asks for one
.include start.inc

.control
op
let vr = v(vref)
echo window_vref bottom $&vr

let code = top
let segment = floor(code/8)
let fine = code - 8*segment
let tap = fine + (segment - 2*floor(segment/2))*(8 - 2*fine)
let k = 0
while k < 17
  let closed = (segment eq k) | (segment + 1 eq k)
  let high = 100 + (1e8 - 100)*closed
  let low = 1e8 - (1e8 - 100)*closed
  alter rhi_sb$&k = $&high
  alter rlo_sb$&k = $&low
  let k = k + 1
end
let k = 0
while k < 9
  let closed = tap eq k
  let high = 100 + (1e8 - 100)*closed
  let low = 1e8 - (1e8 - 100)*closed
  alter rhi_fb$&k = $&high
  alter rlo_fb$&k = $&low
  let k = k + 1
end
op
let vr = v(vref)
echo window_vref top $&vr

if regulate > 0
  alter vin dc = $&held_bottom
  op
  let vg = v(vreg)
  echo window_vreg bottom $&vg
  alter vin dc = $&held_top
  op
  let vg = v(vreg)
  echo window_vreg top $&vg
end
echo habqdll_done
.endc
.end
