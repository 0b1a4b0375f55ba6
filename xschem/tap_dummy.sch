v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=dump model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: copy of the divider input} 25 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 0 0 0 {name=dumn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=out}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {2 fins: copy of the divider input} 345 40 0 0 0.15 0.15 {}
C {asap7/cap.sym} 640 0 0 0 {name=Cw_out value="\{cwire*cscale\}"}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=vss}
C {asap7/pfet.sym} 960 0 0 0 {name=bufp model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 980 -30 0 0 {name=l11 lab=outb}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=out}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=vdd}
T {6 fins: copy of the divider's clock buffer} 985 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1280 0 0 0 {name=bufn model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 lab=outb}
C {lab_pin.sym} 1260 0 0 0 {name=l16 lab=out}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l18 lab=vss}
T {6 fins: copy of the divider's clock buffer} 1305 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 0 0 0 {name=gatep model=pmos_lvt l=20n nfin=21}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=outb}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l22 lab=vdd}
T {21 fins: the pmos clock gates on the divider's clki} 1625 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1920 0 0 0 {name=gaten model=nmos_lvt l=20n nfin=21}
C {lab_pin.sym} 1940 -30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1900 0 0 0 {name=l24 lab=outb}
C {lab_pin.sym} 1940 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l26 lab=vss}
T {21 fins: the nmos clock gates on the divider's clki} 1945 40 0 0 0.15 0.15 {}
C {asap7/cap.sym} 2240 0 0 0 {name=Cw_outb value="\{cwire*cscale\}"}
C {lab_pin.sym} 2240 -30 0 0 {name=l27 lab=outb}
C {lab_pin.sym} 2240 30 0 0 {name=l28 lab=vss}
