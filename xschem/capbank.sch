v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=node}
C {ipin.sym} -400 40 0 0 {name=p2 lab=band0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=band1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=band2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=band3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=band4}
C {ipin.sym} -400 240 0 0 {name=p7 lab=band5}
C {ipin.sym} -400 280 0 0 {name=p8 lab=band6}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {asap7/cap.sym} 0 0 0 0 {name=Cb0 value="\{0.656f*cscale\}"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=node}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bot0}
T {cap above binary by the bottom wire load} 25 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 0 0 0 {name=ns0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=bot0}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=band0}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
T {fins follow the cap: same rc per bit} 425 40 0 0 0.15 0.15 {}
C {asap7/cap.sym} 800 0 0 0 {name=Cb1 value="\{1.196f*cscale\}"}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=node}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=bot1}
T {cap above binary by the bottom wire load} 825 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=ns1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=bot1}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=band1}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
T {fins follow the cap: same rc per bit} 1225 40 0 0 0.15 0.15 {}
C {asap7/cap.sym} 1600 0 0 0 {name=Cb2 value="\{2.243f*cscale\}"}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 lab=node}
C {lab_pin.sym} 1600 30 0 0 {name=l14 lab=bot2}
T {cap above binary by the bottom wire load} 1625 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2000 0 0 0 {name=ns2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2020 -30 0 0 {name=l15 lab=bot2}
C {lab_pin.sym} 1980 0 0 0 {name=l16 lab=band2}
C {lab_pin.sym} 2020 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l18 lab=vss}
T {fins follow the cap: same rc per bit} 2025 40 0 0 0.15 0.15 {}
C {asap7/cap.sym} 2400 0 0 0 {name=Cb3 value="\{4.336f*cscale\}"}
C {lab_pin.sym} 2400 -30 0 0 {name=l19 lab=node}
C {lab_pin.sym} 2400 30 0 0 {name=l20 lab=bot3}
T {binary weight, sized for band 127 below 3.5 ghz at ff_cold} 2425 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2800 0 0 0 {name=ns3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2820 -30 0 0 {name=l21 lab=bot3}
C {lab_pin.sym} 2780 0 0 0 {name=l22 lab=band3}
C {lab_pin.sym} 2820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l24 lab=vss}
T {fins follow the cap: same rc per bit} 2825 40 0 0 0.15 0.15 {}
C {asap7/cap.sym} 0 300 0 0 {name=Cb4 value="\{8.499f*cscale\}"}
C {lab_pin.sym} 0 270 0 0 {name=l25 lab=node}
C {lab_pin.sym} 0 330 0 0 {name=l26 lab=bot4}
T {binary weight} 25 340 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 300 0 0 {name=ns4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=bot4}
C {lab_pin.sym} 380 300 0 0 {name=l28 lab=band4}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=vss}
T {fins follow the cap: same rc per bit} 425 340 0 0 0.15 0.15 {}
C {asap7/cap.sym} 800 300 0 0 {name=Cb5 value="\{16.84f*cscale\}"}
C {lab_pin.sym} 800 270 0 0 {name=l31 lab=node}
C {lab_pin.sym} 800 330 0 0 {name=l32 lab=bot5}
T {binary weight} 825 340 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 300 0 0 {name=ns5 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1220 270 0 0 {name=l33 lab=bot5}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=band5}
C {lab_pin.sym} 1220 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l36 lab=vss}
T {fins follow the cap: same rc per bit} 1225 340 0 0 0.15 0.15 {}
C {asap7/cap.sym} 1600 300 0 0 {name=Cb6 value="\{33.49f*cscale\}"}
C {lab_pin.sym} 1600 270 0 0 {name=l37 lab=node}
C {lab_pin.sym} 1600 330 0 0 {name=l38 lab=bot6}
T {binary weight} 1625 340 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2000 300 0 0 {name=ns6 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 2020 270 0 0 {name=l39 lab=bot6}
C {lab_pin.sym} 1980 300 0 0 {name=l40 lab=band6}
C {lab_pin.sym} 2020 330 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l42 lab=vss}
T {fins follow the cap: same rc per bit} 2025 340 0 0 0.15 0.15 {}
C {asap7/cap.sym} 2400 300 0 0 {name=Cw_bot0 value="\{cwire*cscale\}"}
C {lab_pin.sym} 2400 270 0 0 {name=l43 lab=bot0}
C {lab_pin.sym} 2400 330 0 0 {name=l44 lab=vss}
C {asap7/cap.sym} 2800 300 0 0 {name=Cw_bot1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 2800 270 0 0 {name=l45 lab=bot1}
C {lab_pin.sym} 2800 330 0 0 {name=l46 lab=vss}
C {asap7/cap.sym} 0 600 0 0 {name=Cw_bot2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 570 0 0 {name=l47 lab=bot2}
C {lab_pin.sym} 0 630 0 0 {name=l48 lab=vss}
C {asap7/cap.sym} 400 600 0 0 {name=Cw_bot3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 570 0 0 {name=l49 lab=bot3}
C {lab_pin.sym} 400 630 0 0 {name=l50 lab=vss}
C {asap7/cap.sym} 800 600 0 0 {name=Cw_bot4 value="\{cwire*cscale\}"}
C {lab_pin.sym} 800 570 0 0 {name=l51 lab=bot4}
C {lab_pin.sym} 800 630 0 0 {name=l52 lab=vss}
C {asap7/cap.sym} 1200 600 0 0 {name=Cw_bot5 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1200 570 0 0 {name=l53 lab=bot5}
C {lab_pin.sym} 1200 630 0 0 {name=l54 lab=vss}
C {asap7/cap.sym} 1600 600 0 0 {name=Cw_bot6 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 570 0 0 {name=l55 lab=bot6}
C {lab_pin.sym} 1600 630 0 0 {name=l56 lab=vss}
