regulator alone with VREF from a source, operating point
* By hand: python3 benches/rdac.py --params DIR --deck ldo_op runs the bench up to this deck, writes
* DIR/params.inc and stops, then cd DIR && ngspice ROOT/benches/ldo_op.sp
* parameters: vref load
.include params.inc

Vdd VDD 0 {vdd}
Ren EN VDD 100
Vref VREF 0 {vref}
Xldo VREF EN VREG VDD 0 ldo

* a resistor that draws about what the line draws when running
Rload VREG 0 {load}

.nodeset v(VREG)={vref} v(xldo.PG)={vdd-0.22} v(xldo.MIR)={vdd-0.25} v(xldo.TAIL)={vref-0.25}
+ v(xldo.NT)=0.4 v(xldo.NB)=0.4 v(xldo.ENB)=0

.control
op
foreach node VREG xldo.PG xldo.MIR xldo.TAIL xldo.NT xldo.NB xldo.ENB xldo.BTOP xldo.DEC
  let value = v($node)
  echo node_value $node $&value
end
echo habqdll_done
.endc
.end
