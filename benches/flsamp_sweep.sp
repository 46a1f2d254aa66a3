flip-flop sampler, sampling instant
* By hand: python3 benches/flsamp.py --params DIR --deck flsamp_sweep runs the bench up to this deck,
* writes DIR/params.inc and stops, then cd DIR && ngspice ROOT/benches/flsamp_sweep.sp
* parameters: freq vreg offset step count tstop
.include params.inc

* L is a steady clock. From the third cycle on, P1 rises and P3 falls offset + k * step after the
* k-th L edge, for count cycles.
.param edge=25p period={1/freq} first={2*period+period/2+offset}

VDD VDD 0 PWL(0 0 200p {vdd})
VREG VREG 0 PWL(0 0 200p {vreg})

* taps as VREG inverters fed through 50 ohm, so every source is inverted
VSL SL 0 PULSE({vreg} 0 {period/2} {edge} {edge} {period/2-edge} {period})
RSL SL GL 50
NDPL L GL VREG VREG pmos_rvt nfin=4
NDNL L GL 0 0 nmos_rvt nfin=4
CWL L 0 {cwire}
VSA SA 0 PULSE({vreg} 0 {first} {edge} {edge} {period/2-edge} {period+step} {count})
RSA SA GA 50
NDPA A GA VREG VREG pmos_rvt nfin=4
NDNA A GA 0 0 nmos_rvt nfin=4
CWA A 0 {cwire}
VSC SC 0 PULSE(0 {vreg} {first} {edge} {edge} {period/2-edge} {period+step} {count})
RSC SC GC 50
NDPC C GC VREG VREG pmos_rvt nfin=4
NDNC C GC 0 0 nmos_rvt nfin=4
CWC C 0 {cwire}
XF L A C S45 S135 VDD VREG 0 flsamp
NLPS45 LDS45 S45 VDD VDD pmos_rvt nfin=2
NLNS45 LDS45 S45 0 0 nmos_rvt nfin=2
CWLDS45 LDS45 0 {cwire}
NLPS135 LDS135 S135 VDD VDD pmos_rvt nfin=2
NLNS135 LDS135 S135 0 0 nmos_rvt nfin=2
CWLDS135 LDS135 0 {cwire}

* the operating point did not converge at ff, -40 C, so the run starts from zero
.options method=trap
.tran 1p {tstop} 0 2p uic

.control
run
wrdata sweep.dat v(L) v(A) v(C) v(XF.S1) v(XF.S3)
echo habqdll_done
.endc
.end
