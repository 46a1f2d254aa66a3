.subckt leaf A Y VDD VSS
* 6 fins and 2 fF of metal capacitor a leaf
Np Y A VDD VDD pmos_lvt nfin=4 $ pull-up
Nn Y A VSS VSS nmos_lvt nfin=2
Cm Y VSS {2f*cfac}
Cw_Y Y VSS {cwire}
.ends

.subckt top A Y VDD VSS
x1 A M VDD VSS leaf
x2 M Y VDD
+ VSS leaf
Cdec VDD VSS {10p*cfac}
Rb A VSS {1k*rfac}
.ends
