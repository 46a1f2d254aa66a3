.subckt top A Y VDD VSS
Np Y A VDD pmos_lvt nfin=4
.ends
