v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 0 0 1 {name=p1 lab=node}
C {ipin.sym} -160 80 0 0 {name=p2 lab=band0}
C {ipin.sym} -160 100 0 0 {name=p3 lab=band1}
C {ipin.sym} -160 120 0 0 {name=p4 lab=band2}
C {ipin.sym} -160 140 0 0 {name=p5 lab=band3}
C {ipin.sym} -160 160 0 0 {name=p6 lab=band4}
C {ipin.sym} -160 180 0 0 {name=p7 lab=band5}
C {ipin.sym} -160 200 0 0 {name=p8 lab=band6}
C {iopin.sym} -160 240 0 1 {name=p9 lab=vss}
C {asap7/cap.sym} 200 60 0 0 {name=Cb0 value="\{0.656f*cscale\}"}
C {asap7/nfet.sym} 180 160 0 0 {name=ns0 model=nmos_lvt l=20n nfin=1}
C {asap7/cap.sym} 600 60 0 0 {name=Cb1 value="\{1.196f*cscale\}"}
C {asap7/nfet.sym} 580 160 0 0 {name=ns1 model=nmos_lvt l=20n nfin=2}
C {asap7/cap.sym} 1000 60 0 0 {name=Cb2 value="\{2.243f*cscale\}"}
C {asap7/nfet.sym} 980 160 0 0 {name=ns2 model=nmos_lvt l=20n nfin=4}
C {asap7/cap.sym} 1400 60 0 0 {name=Cb3 value="\{4.336f*cscale\}"}
C {asap7/nfet.sym} 1380 160 0 0 {name=ns3 model=nmos_lvt l=20n nfin=8}
C {asap7/cap.sym} 1800 60 0 0 {name=Cb4 value="\{8.499f*cscale\}"}
C {asap7/nfet.sym} 1780 160 0 0 {name=ns4 model=nmos_lvt l=20n nfin=16}
C {asap7/cap.sym} 2200 60 0 0 {name=Cb5 value="\{16.84f*cscale\}"}
C {asap7/nfet.sym} 2180 160 0 0 {name=ns5 model=nmos_lvt l=20n nfin=32}
C {asap7/cap.sym} 2600 60 0 0 {name=Cb6 value="\{33.49f*cscale\}"}
C {asap7/nfet.sym} 2580 160 0 0 {name=ns6 model=nmos_lvt l=20n nfin=64}
C {asap7/cap.sym} 400 140 0 0 {name=Cw_bot0 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 800 140 0 0 {name=Cw_bot1 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1200 140 0 0 {name=Cw_bot2 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1600 140 0 0 {name=Cw_bot3 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2000 140 0 0 {name=Cw_bot4 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2400 140 0 0 {name=Cw_bot5 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2800 140 0 0 {name=Cw_bot6 value="\{cwire*cscale\}"}
T {cap above binary by the bottom wire load} 215 72 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 160 0 1 {name=l1 lab=vss}
T {fins follow the cap: same rc per bit} 205 182 0 0 0.15 0.15 {}
C {lab_pin.sym} 160 160 0 0 {name=l2 lab=band0}
C {lab_wire.sym} 400 110 0 0 {name=l3 lab=bot0}
T {cap above binary by the bottom wire load} 615 72 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 160 0 1 {name=l4 lab=vss}
T {fins follow the cap: same rc per bit} 605 182 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 160 0 0 {name=l5 lab=band1}
C {lab_wire.sym} 800 110 0 0 {name=l6 lab=bot1}
T {cap above binary by the bottom wire load} 1015 72 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 160 0 1 {name=l7 lab=vss}
T {fins follow the cap: same rc per bit} 1005 182 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 160 0 0 {name=l8 lab=band2}
C {lab_wire.sym} 1200 110 0 0 {name=l9 lab=bot2}
T {binary weight, sized for band 127 below 3.5 ghz at ff_cold} 1415 72 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 160 0 1 {name=l10 lab=vss}
T {fins follow the cap: same rc per bit} 1405 182 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 160 0 0 {name=l11 lab=band3}
C {lab_wire.sym} 1600 110 0 0 {name=l12 lab=bot3}
T {binary weight} 1815 72 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 160 0 1 {name=l13 lab=vss}
T {fins follow the cap: same rc per bit} 1805 182 0 0 0.15 0.15 {}
C {lab_pin.sym} 1760 160 0 0 {name=l14 lab=band4}
C {lab_wire.sym} 2000 110 0 0 {name=l15 lab=bot4}
T {binary weight} 2215 72 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 160 0 1 {name=l16 lab=vss}
T {fins follow the cap: same rc per bit} 2205 182 0 0 0.15 0.15 {}
C {lab_pin.sym} 2160 160 0 0 {name=l17 lab=band5}
C {lab_wire.sym} 2400 110 0 0 {name=l18 lab=bot5}
T {binary weight} 2615 72 0 0 0.15 0.15 {}
C {lab_pin.sym} 2600 160 0 1 {name=l19 lab=vss}
T {fins follow the cap: same rc per bit} 2605 182 0 0 0.15 0.15 {}
C {lab_pin.sym} 2560 160 0 0 {name=l20 lab=band6}
C {lab_wire.sym} 2800 110 0 0 {name=l21 lab=bot6}
N -160 0 2600 0 {}
N -160 240 2800 240 {}
N 200 0 200 30 {}
N 200 90 200 130 {}
N 200 190 200 240 {}
N 200 110 400 110 {}
N 400 170 400 240 {}
N 600 0 600 30 {}
N 600 90 600 130 {}
N 600 190 600 240 {}
N 600 110 800 110 {}
N 800 170 800 240 {}
N 1000 0 1000 30 {}
N 1000 90 1000 130 {}
N 1000 190 1000 240 {}
N 1000 110 1200 110 {}
N 1200 170 1200 240 {}
N 1400 0 1400 30 {}
N 1400 90 1400 130 {}
N 1400 190 1400 240 {}
N 1400 110 1600 110 {}
N 1600 170 1600 240 {}
N 1800 0 1800 30 {}
N 1800 90 1800 130 {}
N 1800 190 1800 240 {}
N 1800 110 2000 110 {}
N 2000 170 2000 240 {}
N 2200 0 2200 30 {}
N 2200 90 2200 130 {}
N 2200 190 2200 240 {}
N 2200 110 2400 110 {}
N 2400 170 2400 240 {}
N 2600 0 2600 30 {}
N 2600 90 2600 130 {}
N 2600 190 2600 240 {}
N 2600 110 2800 110 {}
N 2800 170 2800 240 {}
