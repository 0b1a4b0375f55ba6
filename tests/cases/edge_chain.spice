* an inverter, a stage with a trim resistor and a stacked pull-down, and an inverter
.subckt edge_inverter in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2 asej='9.18e-16*2 ' adej='9.18e-16*2 '
+ psej=68n pdej=68n
Nn out in vss vss nmos_lvt l=20n nfin=2 asej='9.18e-16*2 ' adej='9.18e-16*2 ' psej=68n pdej=68n
Cw out vss {cwire*cscale}
.ends
.subckt edge_trimmed in enable out vdd vss
Np out in mid vdd pmos_lvt l=20n nfin=4 asej='9.18e-16*4 ' adej='9.18e-16*4 ' psej=68n pdej=68n
Rtrim vdd mid {1.67k*rscale}
Nn1 out in stack vss nmos_lvt l=20n nfin=4 asej='9.18e-16*4 ' adej='9.18e-16*4 ' psej=68n pdej=68n
Nn2 stack enable vss vss nmos_lvt l=20n nfin=4 asej='9.18e-16*4 ' adej='9.18e-16*4 ' psej=68n pdej=68n
Cw_mid mid vss {cwire*cscale}
.ends
.subckt edge_chain a enable y vdd vss
x1 a b vdd vss edge_inverter
x2 b enable c vdd vss edge_trimmed
x3 c y vdd vss edge_inverter
.ends
