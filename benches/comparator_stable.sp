comparator decision held across updates
* By hand: python3 benches/comparator.py --params DIR --deck comparator_stable runs the threshold search,
* writes DIR/params.inc and stops, then cd DIR && ngspice ROOT/benches/comparator_stable.sp
* parameters: tstep offset tstop
.include params.inc

* The input difference alternates between offset + overdrive and offset - overdrive for ten updates,
* each move 0.5 ns after an evaluation starts, so that the low-pass settles before the next.
.param period=5n edge=25p cm=0.25 overdrive=1m fall=1n first={fall+edge/2+0.5n}
.param high={offset+overdrive} low={offset-overdrive}

VDD VDD 0 {vdd}
* the clock starts high, so the operating point is the reset state
VCK CKS 0 pulse({vdd} 0 {fall} {edge} {edge} {period/2-edge} {period})

* sacomp at trim code 64 through the low-pass, with its clock driver and gate loads on Q and QB
VSP SSP 0 PULSE({cm+high/2} {cm+low/2} {first} 1p 1p {period-1p} {2*period} 5)
VSN SSN 0 PULSE({cm-high/2} {cm-low/2} {first} 1p 1p {period-1p} {2*period} 5)
XSF SSP SSN SINP SINN 0 lpf
RSK CKS SKA 50
NSK1n SKB SKA 0 0 nmos_rvt nfin=2
NSK1p SKB SKA VDD VDD pmos_rvt nfin=2
NSK2n SCLK SKB 0 0 nmos_rvt nfin=4
NSK2p SCLK SKB VDD VDD pmos_rvt nfin=4
XS SINP SINN SCLK 0 0 0 0 0 0 VDD SQ SQB VDD 0 sacomp
NSL1 SLQ SQ 0 0 nmos_rvt nfin=2
NSL2 SLQ SQ VDD VDD pmos_rvt nfin=2
NSL3 SLB SQB 0 0 nmos_rvt nfin=2
NSL4 SLB SQB VDD VDD pmos_rvt nfin=2
CSLQ SLQ 0 {cwire}
CSLB SLB 0 {cwire}
* the nand latch starts with Q low, as in the search deck
.ic v(SQ)=0 v(SQB)={vdd}

.options method=trap noopiter
.tran {tstep} {tstop} 0 {tstep}

.control
run
wrdata stable.txt v(SCLK) v(SQ) v(SQB)
echo habqdll_done
.endc
.end
