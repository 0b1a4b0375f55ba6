.subckt tiny a b vdd vss
Npa b a vdd vdd pmos_lvt
+ l=20n nfin=4
.ends
