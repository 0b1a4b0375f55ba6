v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clki}
C {ipin.sym} -400 40 0 0 {name=p2 lab=c1b}
C {ipin.sym} -400 80 0 0 {name=p3 lab=c0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=q1b}
C {opin.sym} -400 160 0 0 {name=p5 lab=fb}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {asap7/pfet.sym} -20 50 2 1 {name=rt_p0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 0 50 0 1 {name=l1 lab=vdd}
T {1 fin: slow enable} 5 72 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 300 50 2 1 {name=rt_p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 50 0 1 {name=l2 lab=vdd}
T {1 fin: slow enable} 325 72 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 620 50 2 1 {name=rt_p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 50 0 1 {name=l3 lab=vdd}
T {1 fin: slow enable} 645 72 0 0 0.15 0.15 {}
C {lab_wire.sym} 0 100 0 0 {name=l4 lab=rt_a}
C {asap7/pfet.sym} -20 150 2 1 {name=rt_ck model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 0 150 0 1 {name=l5 lab=vdd}
T {2 fins: clocked, kept next to x} 5 172 0 0 0.15 0.15 {}
C {asap7/nfet.sym} -20 250 0 0 {name=rt_n0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 0 250 0 1 {name=l6 lab=vss}
T {2 fins: three-high stack} 5 272 0 0 0.15 0.15 {}
C {lab_wire.sym} 0 300 0 0 {name=l7 lab=rt_s0}
C {asap7/nfet.sym} -20 350 0 0 {name=rt_n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 0 350 0 1 {name=l8 lab=vss}
T {2 fins: three-high stack} 5 372 0 0 0.15 0.15 {}
C {lab_wire.sym} 0 400 0 0 {name=l9 lab=rt_s1}
C {asap7/nfet.sym} -20 450 0 0 {name=rt_n2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 0 450 0 1 {name=l10 lab=vss}
T {2 fins: three-high stack} 5 472 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 50 0 0 {name=l11 lab=q1b}
C {lab_pin.sym} -60 150 0 0 {name=l12 lab=clki}
C {lab_pin.sym} -60 250 0 0 {name=l13 lab=q1b}
C {lab_pin.sym} -60 350 0 0 {name=l14 lab=c0}
C {lab_pin.sym} -60 450 0 0 {name=l15 lab=c1b}
C {lab_pin.sym} 260 50 0 0 {name=l16 lab=c0}
C {lab_pin.sym} 580 50 0 0 {name=l17 lab=c1b}
C {lab_pin.sym} 700 200 0 1 {name=l18 lab=rt_x}
C {asap7/pfet.sym} 1120 50 2 1 {name=rt_pre model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 50 0 1 {name=l19 lab=vdd}
T {2 fins: precharges y} 1145 72 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1120 150 0 0 {name=rt_evx model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 150 0 1 {name=l20 lab=vss}
T {2 fins: discharges y} 1145 172 0 0 0.15 0.15 {}
C {lab_wire.sym} 1140 200 0 0 {name=l21 lab=rt_m}
C {asap7/nfet.sym} 1120 250 0 0 {name=rt_evc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 250 0 1 {name=l22 lab=vss}
T {2 fins: clocked foot} 1145 272 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 50 0 0 {name=l23 lab=clki}
C {lab_pin.sym} 1080 250 0 0 {name=l24 lab=clki}
C {lab_pin.sym} 1200 100 0 1 {name=l25 lab=rt_y}
C {asap7/pfet.sym} 1620 50 2 1 {name=rt_up model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1640 50 0 1 {name=l26 lab=vdd}
T {2 fins: output pull-up} 1645 72 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1620 150 0 0 {name=rt_dnc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1640 150 0 1 {name=l27 lab=vss}
T {2 fins: sets the fb rising edge} 1645 172 0 0 0.15 0.15 {}
C {lab_wire.sym} 1640 200 0 0 {name=l28 lab=rt_k}
C {asap7/nfet.sym} 1620 250 0 0 {name=rt_dny model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1640 250 0 1 {name=l29 lab=vss}
T {2 fins: output pull-down} 1645 272 0 0 0.15 0.15 {}
C {lab_pin.sym} 1580 150 0 0 {name=l30 lab=clki}
C {lab_pin.sym} 1700 100 0 1 {name=l31 lab=fbb}
C {asap7/pfet.sym} 2120 50 2 1 {name=fbp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2140 50 0 1 {name=l32 lab=vdd}
T {2 fins: drives the pfd input} 2145 72 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2120 150 0 0 {name=fbn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2140 150 0 1 {name=l33 lab=vss}
T {2 fins: drives the pfd input} 2145 172 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 100 0 1 {name=l34 lab=fb}
C {lab_pin.sym} -60 0 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} -60 500 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 0 750 0 0 {name=l37 lab=rt_x}
C {lab_pin.sym} 0 810 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 200 750 0 0 {name=l39 lab=rt_a}
C {lab_pin.sym} 200 810 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 400 750 0 0 {name=l41 lab=rt_s0}
C {lab_pin.sym} 400 810 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 600 750 0 0 {name=l43 lab=rt_s1}
C {lab_pin.sym} 600 810 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 800 750 0 0 {name=l45 lab=rt_y}
C {lab_pin.sym} 800 810 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1000 750 0 0 {name=l47 lab=rt_m}
C {lab_pin.sym} 1000 810 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1200 750 0 0 {name=l49 lab=fbb}
C {lab_pin.sym} 1200 810 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1400 750 0 0 {name=l51 lab=rt_k}
C {lab_pin.sym} 1400 810 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1600 750 0 0 {name=l53 lab=fb}
C {lab_pin.sym} 1600 810 0 0 {name=l54 lab=vss}
T {wire load on every local net} 0 700 0 0 0.15 0.15 {}
C {asap7/cap.sym} 0 780 0 0 {name=Cw_rt_x value="\{cwire*cscale\}"}
C {asap7/cap.sym} 200 780 0 0 {name=Cw_rt_a value="\{cwire*cscale\}"}
C {asap7/cap.sym} 400 780 0 0 {name=Cw_rt_s0 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 600 780 0 0 {name=Cw_rt_s1 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 800 780 0 0 {name=Cw_rt_y value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1000 780 0 0 {name=Cw_rt_m value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1200 780 0 0 {name=Cw_fbb value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1400 780 0 0 {name=Cw_rt_k value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1600 780 0 0 {name=Cw_fb value="\{cwire*cscale\}"}
N -60 0 0 0 {}
N -60 50 -40 50 {}
N -60 150 -40 150 {}
N -60 250 -40 250 {}
N -60 350 -40 350 {}
N -60 450 -40 450 {}
N -60 500 0 500 {}
N 0 0 0 20 {}
N 0 0 320 0 {}
N 0 80 0 100 {}
N 0 100 0 120 {}
N 0 100 320 100 {}
N 0 180 0 200 {}
N 0 200 0 220 {}
N 0 200 700 200 {}
N 0 280 0 300 {}
N 0 300 0 320 {}
N 0 380 0 400 {}
N 0 400 0 420 {}
N 0 480 0 500 {}
N 0 500 1140 500 {}
N 260 50 280 50 {}
N 320 0 320 20 {}
N 320 0 640 0 {}
N 320 80 320 100 {}
N 320 100 640 100 {}
N 580 50 600 50 {}
N 640 0 640 20 {}
N 640 0 1140 0 {}
N 640 80 640 100 {}
N 700 200 1040 200 {}
N 1040 150 1040 200 {}
N 1040 150 1100 150 {}
N 1080 50 1100 50 {}
N 1080 250 1100 250 {}
N 1140 0 1140 20 {}
N 1140 0 1640 0 {}
N 1140 80 1140 100 {}
N 1140 100 1140 120 {}
N 1140 100 1200 100 {}
N 1140 180 1140 200 {}
N 1140 200 1140 220 {}
N 1140 280 1140 300 {}
N 1140 300 1140 500 {}
N 1140 500 1640 500 {}
N 1200 100 1540 100 {}
N 1540 50 1540 100 {}
N 1540 50 1600 50 {}
N 1540 100 1540 250 {}
N 1540 250 1600 250 {}
N 1580 150 1600 150 {}
N 1640 0 1640 20 {}
N 1640 0 2140 0 {}
N 1640 80 1640 100 {}
N 1640 100 1640 120 {}
N 1640 100 1700 100 {}
N 1640 180 1640 200 {}
N 1640 200 1640 220 {}
N 1640 280 1640 300 {}
N 1640 300 1640 500 {}
N 1640 500 2140 500 {}
N 1700 100 2040 100 {}
N 2040 50 2040 100 {}
N 2040 50 2100 50 {}
N 2040 100 2040 150 {}
N 2040 150 2100 150 {}
N 2140 0 2140 20 {}
N 2140 80 2140 100 {}
N 2140 100 2140 120 {}
N 2140 100 2200 100 {}
N 2140 180 2140 200 {}
N 2140 200 2140 500 {}
