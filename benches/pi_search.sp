line of the interpolator bench, quarter delay at one supply
* By hand: python3 benches/pi.py --params DIR writes DIR/params.inc for the corner in HABQDLL_CORNER,
* then cd DIR && ngspice ROOT/benches/pi_search.sp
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

* interpolator inputs
NIP0 IX0 P0 VREG VREG pmos_rvt nfin=2
NIN0 IX0 P0 0 0 nmos_rvt nfin=2
CWIX0 IX0 0 {cwire}
NIP1 IX1 P1 VREG VREG pmos_rvt nfin=2
NIN1 IX1 P1 0 0 nmos_rvt nfin=2
CWIX1 IX1 0 {cwire}
NIP2 IX2 P2 VREG VREG pmos_rvt nfin=2
NIN2 IX2 P2 0 0 nmos_rvt nfin=2
CWIX2 IX2 0 {cwire}
NIP3 IX3 P3 VREG VREG pmos_rvt nfin=2
NIN3 IX3 P3 0 0 nmos_rvt nfin=2
CWIX3 IX3 0 {cwire}
NIP4 IX4 P4 VREG VREG pmos_rvt nfin=2
NIN4 IX4 P4 0 0 nmos_rvt nfin=2
CWIX4 IX4 0 {cwire}
NIP5 IX5 P5 VREG VREG pmos_rvt nfin=2
NIN5 IX5 P5 0 0 nmos_rvt nfin=2
CWIX5 IX5 0 {cwire}
NIP6 IX6 P6 VREG VREG pmos_rvt nfin=2
NIN6 IX6 P6 0 0 nmos_rvt nfin=2
CWIX6 IX6 0 {cwire}
NIP7 IX7 P7 VREG VREG pmos_rvt nfin=2
NIN7 IX7 P7 0 0 nmos_rvt nfin=2
CWIX7 IX7 0 {cwire}

.options method=trap
.tran 1p {tstop} 0 3p uic

.control
run
wrdata search.dat v(L) v(P2)
echo habqdll_done
.endc
.end
