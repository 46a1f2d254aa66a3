.subckt top A Y VDD VSS
Np Y A VDD VDD pmos_lvt l=20n
.ends
