receiver, line and divider with VREG from the disabled regulator or a resistor
* By hand: python3 benches/coldstart.py --params DIR writes DIR/params.inc for the corner in
* HABQDLL_CORNER, then cd DIR && ngspice ROOT/benches/coldstart.sp
* parameters: freq regulator tstop tstep
.include params.inc

.param edge=25p period={1/freq} vlow=0.30 vhigh=0.60 release=0.5n

Vdd VDD 0 {vdd}
Vss VSS 0 0

* VREG from the disabled regulator (1) or a resistor to VSS (2)
.if (regulator == 1)
Vref VREF 0 0
Ven EN 0 0
xldo VREF EN VREG VDD VSS ldo
.else
Rvreg VREG VSS {10k*rfac}
.endif

* differential input clock through 50 ohm
Vinp SRCP 0 PULSE({vlow} {vhigh} {period/4} {edge} {edge} {period/2-edge} {period})
Vinn SRCN 0 PULSE({vhigh} {vlow} {period/4} {edge} {edge} {period/2-edge} {period})
Rsrcp SRCP CKIN_P 50
Rsrcn SRCN CKIN_N 50

* The divider starts in reset, because its loop has no stable operating point while CKD sits at
* mid-supply.
Vrstb RSTBS 0 PWL(0 0 {release} 0 {release+edge} {vdd})
Rrstb RSTBS RSTB 200
Cw_RSTB RSTB VSS {cwire}

xrx CKIN_P CKIN_N CK CKB CKD VDD VREG VSS rx

* the line on CK and CKB, band 0, both trims at code 16
xline CK CKB L LB P0 P1 P2 P3 P4 P5 P6 P7 VSS VSS VSS VSS VSS VSS VSS VDD VSS VSS VSS VSS VDD
+ VREG VSS dline

xdiv CKD RSTB CKDIV VDD VSS div16

* comparator clock input on CKDIV
Nlc_p LC CKDIV VDD VDD pmos_rvt nfin=4
Nlc_n LC CKDIV VSS VSS nmos_rvt nfin=4
Cw_LC LC VSS {cwire}

* At -40 C the divider's stacked nodes are held only by leakage far below the solver's tolerance,
* and the operating point fails without a shunt on every node. 10 Gohm droops a floating divider
* node by well under 0.1 V in a 2.5 GHz half cycle.
* a start guess, empty unless a failed operating point asks for one
.include start.inc

.options method=trap rshunt=1e10
.tran {tstep} {tstop} 0 {tstep}

.control
run
wrdata wave.txt v(CKIN_P) v(CKIN_N) v(CK) v(CKB) v(CKD) v(CKDIV) v(VDD) v(VREG)
echo habqdll_done
.endc
.end
