v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=bufp model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {8 fins: four lane inputs, rising-edge mismatch} 25 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 0 0 0 {name=bufn model=nmos_lvt l=20n nfin=11}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=out}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {11 fins: fast clk fall centres the mid code} 345 40 0 0 0.15 0.15 {}
C {asap7/cap.sym} 640 0 0 0 {name=Cw_out value="\{cwire*cscale\}"}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=vss}
