output buffer with the level-up into 20 fF
* By hand: python3 benches/obuf.py --params DIR writes DIR/params.inc for the corner in HABQDLL_CORNER,
* then cd DIR && ngspice ROOT/benches/obuf.sp
* parameters: freq vreg tstop
.include params.inc

.param edge=25p period={1/freq}

Vdd VDD 0 {vdd}
Vreg VREG 0 {vreg}
Vss VSS 0 0

* interpolator output stand-in, its 2-fin lvt output inverter on VREG driven through 50 ohm
Vin SRC 0 PULSE(0 {vreg} {period/4} {edge} {edge} {period/2-edge} {period})
Rsrc SRC DRV 50
Cw_DRV DRV VSS {cwire}
Ndrv_p IN DRV VREG VREG pmos_lvt nfin=2
Ndrv_n IN DRV VSS VSS nmos_lvt nfin=2
Cw_IN IN VSS {cwire}

xbuf IN OUT VDD VREG VSS obuf
* a lane's clock input, as in the loop bench
Cload OUT VSS 20f

* a shunt on every node lets the cold operating point converge, as in the receiver deck
.options method=trap rshunt=1e10
.tran 1p {tstop} 0 1p

.control
run
wrdata wave.txt v(IN) v(OUT)
echo habqdll_done
.endc
.end
