* cells for the node lists of the tuning bench
.subckt capbank node band0 band1 vdd vss
Cb0 node bot0 {0.656f*cscale}
Cw_bot0 bot0 vss {cwire*cscale}
Nns0 bot0 band0 vss vss nmos_lvt l=20n nfin=1
Rh0 bot0 hold0 {2meg*rscale}
Nph0 hold0 band0 vmid vdd pmos_lvt l=20n
+ nfin=1
Cb1 node bot1 {1.196f*cscale}
Nns1 bot1 band1 vss vss nmos_lvt l=20n nfin=2
Rmid_bot vmid 0 {100k*rscale}
.ends capbank
.subckt dcc ph code0 tap clkb vdd vss
Ninp n1 ph vdd vdd pmos_lvt l=20n nfin=16
Ninn n1 ph vss vss nmos_lvt l=20n nfin=24
xinv n1 tap vdd vss inverter
Naoia clkb tap m vss nmos_lvt l=20n nfin=24
Naoib m code0 vss vss nmos_lvt l=20n nfin=24
.ends
.subckt phbuf in out vdd vss
Nbufp out in vdd vdd pmos_lvt l=20n nfin=8
Nbufn out in vss vss nmos_lvt l=20n nfin=11
.ends
.subckt odd in out vss
Q1 out in vss npn
.ends
