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
C {asap7/pfet.sym} 0 0 0 0 {name=rt_ck model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=rt_x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clki}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=rt_a}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: clocked, kept next to x} 25 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 320 0 0 0 {name=rt_p0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=rt_a}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=q1b}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {1 fin: slow enable} 345 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 640 0 0 0 {name=rt_p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=rt_a}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=c0}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {1 fin: slow enable} 665 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 960 0 0 0 {name=rt_p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=rt_a}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=c1b}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {1 fin: slow enable} 985 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1280 0 0 0 {name=rt_n0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=rt_x}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=q1b}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=rt_s0}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {2 fins: three-high stack} 1305 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 0 0 0 {name=rt_n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=rt_s0}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=c0}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=rt_s1}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {2 fins: three-high stack} 1625 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1920 0 0 0 {name=rt_n2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=rt_s1}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=c1b}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
T {2 fins: three-high stack} 1945 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2240 0 0 0 {name=rt_pre model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=rt_y}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=clki}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vdd}
T {2 fins: precharges y} 2265 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 200 0 0 {name=rt_evx model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=rt_y}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=rt_x}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=rt_m}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {2 fins: discharges y} 25 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 200 0 0 {name=rt_evc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 170 0 0 {name=l37 lab=rt_m}
C {lab_pin.sym} 300 200 0 0 {name=l38 lab=clki}
C {lab_pin.sym} 340 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l40 lab=vss}
T {2 fins: clocked foot} 345 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 640 200 0 0 {name=rt_up model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 170 0 0 {name=l41 lab=fbb}
C {lab_pin.sym} 620 200 0 0 {name=l42 lab=rt_y}
C {lab_pin.sym} 660 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 660 200 0 0 {name=l44 lab=vdd}
T {2 fins: output pull-up} 665 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 200 0 0 {name=rt_dnc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 170 0 0 {name=l45 lab=fbb}
C {lab_pin.sym} 940 200 0 0 {name=l46 lab=clki}
C {lab_pin.sym} 980 230 0 0 {name=l47 lab=rt_k}
C {lab_pin.sym} 980 200 0 0 {name=l48 lab=vss}
T {2 fins: sets the fb rising edge} 985 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1280 200 0 0 {name=rt_dny model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 170 0 0 {name=l49 lab=rt_k}
C {lab_pin.sym} 1260 200 0 0 {name=l50 lab=rt_y}
C {lab_pin.sym} 1300 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l52 lab=vss}
T {2 fins: output pull-down} 1305 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 200 0 0 {name=fbp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 170 0 0 {name=l53 lab=fb}
C {lab_pin.sym} 1580 200 0 0 {name=l54 lab=fbb}
C {lab_pin.sym} 1620 230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1620 200 0 0 {name=l56 lab=vdd}
T {2 fins: drives the pfd input} 1625 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1920 200 0 0 {name=fbn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1940 170 0 0 {name=l57 lab=fb}
C {lab_pin.sym} 1900 200 0 0 {name=l58 lab=fbb}
C {lab_pin.sym} 1940 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1940 200 0 0 {name=l60 lab=vss}
T {2 fins: drives the pfd input} 1945 240 0 0 0.15 0.15 {}
T {wire load on every local net} 0 520 0 0 0.15 0.15 {}
C {asap7/cap.sym} 0 600 0 0 {name=Cw_rt_x value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 570 0 0 {name=l61 lab=rt_x}
C {lab_pin.sym} 0 630 0 0 {name=l62 lab=vss}
C {asap7/cap.sym} 320 600 0 0 {name=Cw_rt_a value="\{cwire*cscale\}"}
C {lab_pin.sym} 320 570 0 0 {name=l63 lab=rt_a}
C {lab_pin.sym} 320 630 0 0 {name=l64 lab=vss}
C {asap7/cap.sym} 640 600 0 0 {name=Cw_rt_s0 value="\{cwire*cscale\}"}
C {lab_pin.sym} 640 570 0 0 {name=l65 lab=rt_s0}
C {lab_pin.sym} 640 630 0 0 {name=l66 lab=vss}
C {asap7/cap.sym} 960 600 0 0 {name=Cw_rt_s1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 960 570 0 0 {name=l67 lab=rt_s1}
C {lab_pin.sym} 960 630 0 0 {name=l68 lab=vss}
C {asap7/cap.sym} 1280 600 0 0 {name=Cw_rt_y value="\{cwire*cscale\}"}
C {lab_pin.sym} 1280 570 0 0 {name=l69 lab=rt_y}
C {lab_pin.sym} 1280 630 0 0 {name=l70 lab=vss}
C {asap7/cap.sym} 1600 600 0 0 {name=Cw_rt_m value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 570 0 0 {name=l71 lab=rt_m}
C {lab_pin.sym} 1600 630 0 0 {name=l72 lab=vss}
C {asap7/cap.sym} 1920 600 0 0 {name=Cw_fbb value="\{cwire*cscale\}"}
C {lab_pin.sym} 1920 570 0 0 {name=l73 lab=fbb}
C {lab_pin.sym} 1920 630 0 0 {name=l74 lab=vss}
C {asap7/cap.sym} 2240 600 0 0 {name=Cw_rt_k value="\{cwire*cscale\}"}
C {lab_pin.sym} 2240 570 0 0 {name=l75 lab=rt_k}
C {lab_pin.sym} 2240 630 0 0 {name=l76 lab=vss}
C {asap7/cap.sym} 0 800 0 0 {name=Cw_fb value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 770 0 0 {name=l77 lab=fb}
C {lab_pin.sym} 0 830 0 0 {name=l78 lab=vss}
