v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vpreset}
C {ipin.sym} -400 80 0 0 {name=p3 lab=preset}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {asap7/res.sym} 0 50 0 0 {name=R1 value="\{3.6k*rscale\}"}
N 0 0 0 20 {}
N 0 80 0 100 {}
T {loop zero} 25 38 0 0 0.15 0.15 {}
C {asap7/cap.sym} 0 150 0 0 {name=C1 value="\{43p*cscale\}"}
N 0 100 0 120 {}
N 0 180 0 200 {}
T {integrating cap, c1/c2 = 30} 25 138 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 0 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 200 0 1 {name=l2 lab=vss}
C {asap7/cap.sym} 200 50 0 0 {name=C2 value="\{1.43p*cscale\}"}
N 200 0 200 20 {}
N 200 80 200 100 {}
T {ripple cap} 225 38 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 0 0 1 {name=l3 lab=vctrl}
C {lab_pin.sym} 200 100 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 0 100 0 1 {name=l5 lab=zero}
C {asap7/nfet.sym} 400 50 0 0 {name=1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 50 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 380 50 0 0 {name=l7 lab=preset}
N 420 0 420 20 {}
N 420 80 420 100 {}
T {4 fins: settles 44 pF in band search, low leak} 445 38 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vctrl}
C {lab_pin.sym} 420 100 0 1 {name=l9 lab=vpreset}
C {asap7/pfet.sym} 700 50 0 0 {name=2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 720 50 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 680 50 0 0 {name=l11 lab=presetb}
N 720 0 720 20 {}
N 720 80 720 100 {}
T {4 fins: pairs the nmos pass} 745 38 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=vctrl}
C {lab_pin.sym} 720 100 0 1 {name=l13 lab=vpreset}
C {asap7/pfet.sym} 980 50 2 1 {name=3p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 50 0 1 {name=l14 lab=vdd}
N 1000 0 1000 20 {}
N 1000 80 1000 100 {}
T {2 fins: drives one gate} 1025 38 0 0 0.15 0.15 {}
T {once preset falls nothing holds vctrl but the filter itself: the disabled pump parks its sources on the dummy, so only its off output switches and this gate leak onto vctrl} 400 -160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 980 150 0 0 {name=3n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 150 0 1 {name=l15 lab=vss}
N 1000 100 1000 120 {}
N 1000 180 1000 200 {}
C {lab_pin.sym} 1000 0 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1000 100 0 1 {name=l17 lab=presetb}
C {lab_pin.sym} 1000 200 0 1 {name=l18 lab=vss}
N 960 50 960 100 {}
N 960 100 960 150 {}
N 960 100 920 100 {}
C {lab_pin.sym} 920 100 0 0 {name=l19 lab=preset}
C {asap7/cap.sym} 0 400 0 0 {name=Cw_vctrl value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 370 0 0 {name=l20 lab=vctrl}
C {lab_pin.sym} 0 430 0 0 {name=l21 lab=vss}
C {asap7/cap.sym} 120 400 0 0 {name=Cw_zero value="\{cwire*cscale\}"}
C {lab_pin.sym} 120 370 0 0 {name=l22 lab=zero}
C {lab_pin.sym} 120 430 0 0 {name=l23 lab=vss}
C {asap7/cap.sym} 240 400 0 0 {name=Cw_presetb value="\{cwire*cscale\}"}
C {lab_pin.sym} 240 370 0 0 {name=l24 lab=presetb}
C {lab_pin.sym} 240 430 0 0 {name=l25 lab=vss}
