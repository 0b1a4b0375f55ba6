v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=in}
C {opin.sym} 300 100 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 300 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} -20 50 2 1 {name=bufp model=pmos_lvt l=20n nfin=8}
C {asap7/nfet.sym} -20 150 0 0 {name=bufn model=nmos_lvt l=20n nfin=11}
C {asap7/cap.sym} 200 230 0 0 {name=Cw_out value="\{cwire*cscale\}"}
T {8 fins: four lane inputs,
rising-edge mismatch} 25 38 0 0 0.15 0.15 {}
T {11 fins: fast clk fall
centres the mid code} 25 138 0 0 0.15 0.15 {}
N 0 20 0 0 {}
N 0 80 0 100 {}
N 0 100 0 120 {}
N 0 180 0 200 {}
N -40 50 -40 100 {}
N -40 100 -40 150 {}
C {lab_pin.sym} 0 50 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 150 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 0 200 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 0 0 0 1 {name=l4 lab=vdd}
T {wire load} 215 270 0 0 0.15 0.15 {}
N -200 100 -40 100 {}
N 0 100 200 100 {}
N 200 100 300 100 {}
N 200 100 200 200 {}
C {lab_pin.sym} 200 260 0 1 {name=l5 lab=vss}
