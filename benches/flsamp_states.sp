flip-flop sampler, true and harmonic lock
* By hand: python3 benches/flsamp.py --params DIR writes DIR/params.inc for the corner in HABQDLL_CORNER,
* then cd DIR && ngspice ROOT/benches/flsamp_states.sp
* parameters: freq vreg tstop
.include params.inc

.param edge=25p period={1/freq}

* The operating point of the sampler with the line did not converge at ff, -40 C, so the run
* starts from zero (uic) with the supplies ramped over 200 ps.
VDD VDD 0 PWL(0 0 200p {vdd})
VREG VREG 0 PWL(0 0 200p {vreg})

* Each tap is a VREG inverter fed through 50 ohm, so its source is inverted and a half period
* late. True lock puts P1 and P3 at 45 and 135 degrees after L, harmonic lock at 225 and 315.
VSLT SLT 0 PULSE({vreg} 0 {period/2} {edge} {edge} {period/2-edge} {period})
RSLT SLT GLT 50
NDPLT LT GLT VREG VREG pmos_rvt nfin=4
NDNLT LT GLT 0 0 nmos_rvt nfin=4
CWLT LT 0 {cwire}
VSAT SAT 0 PULSE({vreg} 0 {period*(45/360+0.5)} {edge} {edge} {period/2-edge} {period})
RSAT SAT GAT 50
NDPAT AT GAT VREG VREG pmos_rvt nfin=4
NDNAT AT GAT 0 0 nmos_rvt nfin=4
CWAT AT 0 {cwire}
VSCT SCT 0 PULSE({vreg} 0 {period*(135/360+0.5)} {edge} {edge} {period/2-edge} {period})
RSCT SCT GCT 50
NDPCT CT GCT VREG VREG pmos_rvt nfin=4
NDNCT CT GCT 0 0 nmos_rvt nfin=4
CWCT CT 0 {cwire}
XFT LT AT CT S45T S135T VDD VREG 0 flsamp
NLPS45T LDS45T S45T VDD VDD pmos_rvt nfin=2
NLNS45T LDS45T S45T 0 0 nmos_rvt nfin=2
CWLDS45T LDS45T 0 {cwire}
NLPS135T LDS135T S135T VDD VDD pmos_rvt nfin=2
NLNS135T LDS135T S135T 0 0 nmos_rvt nfin=2
CWLDS135T LDS135T 0 {cwire}

VSLH SLH 0 PULSE({vreg} 0 {period/2} {edge} {edge} {period/2-edge} {period})
RSLH SLH GLH 50
NDPLH LH GLH VREG VREG pmos_rvt nfin=4
NDNLH LH GLH 0 0 nmos_rvt nfin=4
CWLH LH 0 {cwire}
VSAH SAH 0 PULSE({vreg} 0 {period*(225/360+0.5)} {edge} {edge} {period/2-edge} {period})
RSAH SAH GAH 50
NDPAH AH GAH VREG VREG pmos_rvt nfin=4
NDNAH AH GAH 0 0 nmos_rvt nfin=4
CWAH AH 0 {cwire}
VSCH SCH 0 PULSE({vreg} 0 {period*(315/360+0.5)} {edge} {edge} {period/2-edge} {period})
RSCH SCH GCH 50
NDPCH CH GCH VREG VREG pmos_rvt nfin=4
NDNCH CH GCH 0 0 nmos_rvt nfin=4
CWCH CH 0 {cwire}
XFH LH AH CH S45H S135H VDD VREG 0 flsamp
NLPS45H LDS45H S45H VDD VDD pmos_rvt nfin=2
NLNS45H LDS45H S45H 0 0 nmos_rvt nfin=2
CWLDS45H LDS45H 0 {cwire}
NLPS135H LDS135H S135H VDD VDD pmos_rvt nfin=2
NLNS135H LDS135H S135H 0 0 nmos_rvt nfin=2
CWLDS135H LDS135H 0 {cwire}

.options method=trap
.tran 1p {tstop} 0 2p uic

.control
run
wrdata states.dat v(LT) v(S45T) v(S135T) v(LH) v(S45H) v(S135H)
echo habqdll_done
.endc
.end
