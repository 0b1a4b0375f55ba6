v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 200 0 0 {name=p1 lab=in}
C {iopin.sym} -160 0 0 1 {name=p2 lab=vdd}
C {iopin.sym} -160 400 0 1 {name=p3 lab=vss}
C {asap7/pfet.sym} 0 150 2 1 {name=dump model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 0 250 0 0 {name=dumn model=nmos_lvt l=20n nfin=2}
C {asap7/cap.sym} 160 230 0 0 {name=Cw_out value="\{cwire*cscale\}"}
C {asap7/pfet.sym} 300 150 2 1 {name=bufp model=pmos_lvt l=20n nfin=6}
C {asap7/nfet.sym} 300 250 0 0 {name=bufn model=nmos_lvt l=20n nfin=6}
C {asap7/pfet.sym} 600 150 2 1 {name=gatep model=pmos_lvt l=20n nfin=21}
C {asap7/nfet.sym} 600 250 0 0 {name=gaten model=nmos_lvt l=20n nfin=21}
C {asap7/cap.sym} 460 230 0 0 {name=Cw_outb value="\{cwire*cscale\}"}
C {lab_pin.sym} 20 150 0 1 {name=l1 lab=vdd}
T {2 fins: copy of the divider input} 25 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 250 0 1 {name=l2 lab=vss}
T {2 fins: copy of the divider input} 25 272 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 150 0 1 {name=l3 lab=vdd}
T {6 fins: copy of the divider's clock buffer} 325 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 250 0 1 {name=l4 lab=vss}
T {6 fins: copy of the divider's clock buffer} 325 272 0 0 0.15 0.15 {}
C {lab_wire.sym} 100 200 0 0 {name=l5 lab=out}
C {lab_wire.sym} 400 200 0 0 {name=l6 lab=outb}
C {lab_pin.sym} 620 150 0 1 {name=l7 lab=vdd}
T {21 fins: the pmos clock gates on the divider's clki} 680 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 250 0 1 {name=l8 lab=vss}
T {21 fins: the nmos clock gates on the divider's clki} 680 260 0 0 0.15 0.15 {}
N -160 0 660 0 {}
N -160 400 660 400 {}
N 20 180 20 220 {}
N -20 150 -40 150 {}
N -40 150 -40 250 {}
N -40 250 -20 250 {}
N 20 120 20 0 {}
N 20 280 20 400 {}
N -160 200 -40 200 {}
N 320 180 320 220 {}
N 280 150 260 150 {}
N 260 150 260 250 {}
N 260 250 280 250 {}
N 320 120 320 0 {}
N 320 280 320 400 {}
N 20 200 260 200 {}
N 160 260 160 400 {}
N 320 200 560 200 {}
N 460 260 460 400 {}
N 580 150 560 150 {}
N 560 150 560 250 {}
N 560 250 580 250 {}
N 620 120 620 0 {}
N 620 180 660 180 {}
N 660 180 660 0 {}
N 620 220 660 220 {}
N 660 220 660 400 {}
N 620 280 620 400 {}
