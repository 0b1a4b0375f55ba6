v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 150 0 0 {name=p1 lab=in}
C {iopin.sym} -160 -60 0 1 {name=p2 lab=vdd}
C {iopin.sym} -160 0 0 1 {name=p3 lab=vddl}
C {iopin.sym} -160 300 0 1 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 100 2 1 {name=lanep model=pmos_lvt l=20n nfin=4}
C {asap7/nfet.sym} 0 200 0 0 {name=lanen model=nmos_lvt l=20n nfin=4}
C {asap7/cap.sym} 260 180 0 0 {name=Cnext value="\{0.5f*cscale\}"}
C {asap7/cap.sym} 420 180 0 0 {name=Cw_lane value="\{cwire*cscale\}"}
C {lab_pin.sym} 20 100 0 1 {name=l1 lab=vddl}
T {4 fins: lane input} 25 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 200 0 1 {name=l2 lab=vss}
T {4 fins: lane input} 25 222 0 0 0.15 0.15 {}
C {lab_wire.sym} 300 150 0 0 {name=l3 lab=lane}
T {lane input stage load} 275 192 0 0 0.15 0.15 {}
N -160 0 0 0 {}
N -160 300 0 300 {}
N 0 0 20 0 {}
N 0 300 420 300 {}
N 20 130 20 170 {}
N -20 100 -40 100 {}
N -40 100 -40 200 {}
N -40 200 -20 200 {}
N 20 70 20 0 {}
N 20 230 20 300 {}
N -160 150 -40 150 {}
N 20 150 420 150 {}
N 260 210 260 300 {}
N 420 210 420 300 {}
