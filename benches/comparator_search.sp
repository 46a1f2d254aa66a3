comparator threshold search, nine comparators a run
* By hand: python3 benches/comparator.py --params DIR writes DIR/params.inc for the corner in
* HABQDLL_CORNER (the lower ends of the bracket check), then cd DIR && ngspice ROOT/benches/comparator_search.sp
* parameters: tstep cm code1 code2 code3 code4 code5 code6 code7 code8 code9
* parameters: diff1 diff2 diff3 diff4 diff5 diff6 diff7 diff8 diff9
.include params.inc

* The clock falls at 0.3 ns and the decision is read at 0.8 ns. Against a fall at 1 ns and a read at
* 3.2 ns every threshold at tt came out the same to 0.01 mV (the decision resolves within 160 ps)
* for a third of the CPU.
.param period=5n edge=25p fall=0.3n read=0.8n

VDD VDD 0 {vdd}
* the clock starts high, so the operating point is the reset state
VCK CKS 0 pulse({vdd} 0 {fall} {edge} {edge} {period/2-edge} {period})

* one sacomp at trim code, its inputs diff apart about cm through the low-pass, with its own
* clock driver and gate loads on Q and QB
.subckt probe CKS Q VDD code=64 diff=0
VP SP 0 {cm+diff/2}
VN SN 0 {cm-diff/2}
XF SP SN INP INN 0 lpf
RK CKS KA 50
NK1n KB KA 0 0 nmos_rvt nfin=2
NK1p KB KA VDD VDD pmos_rvt nfin=2
NK2n CLK KB 0 0 nmos_rvt nfin=4
NK2p CLK KB VDD VDD pmos_rvt nfin=4
VT0 T0 0 {(floor(code/1) - 2*floor(code/2))*vdd}
VT1 T1 0 {(floor(code/2) - 2*floor(code/4))*vdd}
VT2 T2 0 {(floor(code/4) - 2*floor(code/8))*vdd}
VT3 T3 0 {(floor(code/8) - 2*floor(code/16))*vdd}
VT4 T4 0 {(floor(code/16) - 2*floor(code/32))*vdd}
VT5 T5 0 {(floor(code/32) - 2*floor(code/64))*vdd}
VT6 T6 0 {(floor(code/64) - 2*floor(code/128))*vdd}
X INP INN CLK T0 T1 T2 T3 T4 T5 T6 Q QB VDD 0 sacomp
NL1 LQ Q 0 0 nmos_rvt nfin=2
NL2 LQ Q VDD VDD pmos_rvt nfin=2
NL3 LB QB 0 0 nmos_rvt nfin=2
NL4 LB QB VDD VDD pmos_rvt nfin=2
* Without the wire estimate on the load inverters' outputs, their bare drain capacitance stopped
* ff, -40 C decks with "timestep too small".
CLQ LQ 0 {cwire}
CLB LB 0 {cwire}
* The nand latch holds in reset, so its state is held at Q low during the operating point. A
* nodeset left it at its metastable point (Q and QB near VDD/2), from which it fell either way
* about 0.1 ns into the run, and at ff on some input pairs no homotopy found even that point.
.ic v(Q)=0 v(QB)={vdd}
.ends

X1 CKS Q1 VDD probe code={code1} diff={diff1}
X2 CKS Q2 VDD probe code={code2} diff={diff2}
X3 CKS Q3 VDD probe code={code3} diff={diff3}
X4 CKS Q4 VDD probe code={code4} diff={diff4}
X5 CKS Q5 VDD probe code={code5} diff={diff5}
X6 CKS Q6 VDD probe code={code6} diff={diff6}
X7 CKS Q7 VDD probe code={code7} diff={diff7}
X8 CKS Q8 VDD probe code={code8} diff={diff8}
X9 CKS Q9 VDD probe code={code9} diff={diff9}

* The direct operating-point attempt can hit a singular matrix on idle devices of the OSDI model,
* so gmin stepping starts at once.
.options method=trap noopiter
.tran {tstep} {read} 0 {tstep}

.control
run
wrdata search.txt v(CKS) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9)
echo habqdll_done
.endc
.end
