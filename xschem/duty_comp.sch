v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 340 0 0 {name=p1 lab=avg}
C {ipin.sym} -160 700 0 0 {name=p2 lab=chop}
C {iopin.sym} -160 140 0 0 {name=p3 lab=isnk_det}
C {opin.sym} 2800 220 0 0 {name=p4 lab=duty_hi}
C {iopin.sym} -160 0 0 1 {name=p5 lab=vdd}
C {iopin.sym} -160 800 0 1 {name=p6 lab=vss}
C {asap7/pfet.sym} 0 650 2 1 {name=chopp model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 0 750 0 0 {name=chopn model=nmos_lvt l=20n nfin=1}
C {asap7/res.sym} 300 290 0 0 {name=RT value="\{100k*rscale\}"}
C {asap7/res.sym} 300 390 0 0 {name=RB value="\{100k*rscale\}"}
C {asap7/cap.sym} 390 370 0 0 {name=Cr value="\{500f*cscale\}"}
C {asap7/nfet.sym} 600 200 1 0 {name=san model=nmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 600 280 1 1 {name=sap model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 600 40 1 0 {name=srn model=nmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 600 120 1 1 {name=srp model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 600 560 1 0 {name=trn model=nmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 600 640 1 1 {name=trp model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 600 400 1 0 {name=tan model=nmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 600 480 1 1 {name=tap model=pmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 1000 80 2 1 {name=bias model=pmos_lvt l=20n nfin=8}
C {asap7/pfet.sym} 1280 80 2 1 {name=tail model=pmos_lvt l=20n nfin=8}
C {asap7/pfet.sym} 1180 210 2 1 {name=in1 model=pmos_lvt l=20n nfin=720}
C {asap7/pfet.sym} 1420 210 2 0 {name=in2 model=pmos_lvt l=20n nfin=720}
C {asap7/nfet.sym} 1220 330 0 1 {name=ld1 model=nmos_lvt l=20n nfin=128}
C {asap7/nfet.sym} 1380 330 0 0 {name=ld2 model=nmos_lvt l=20n nfin=128}
C {asap7/res.sym} 1200 430 0 0 {name=R1 value="\{25k*rscale\}"}
C {asap7/res.sym} 1400 430 0 0 {name=R2 value="\{25k*rscale\}"}
C {asap7/nfet.sym} 1680 330 0 0 {name=gain model=nmos_lvt l=20n nfin=256}
C {asap7/res.sym} 1700 430 0 0 {name=R3 value="\{12.5k*rscale\}"}
C {asap7/pfet.sym} 1680 80 2 1 {name=src model=pmos_lvt l=20n nfin=8}
C {asap7/pfet.sym} 1880 150 2 1 {name=o4p model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 1880 250 0 0 {name=o4n model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 2100 150 2 1 {name=o5p model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 2100 250 0 0 {name=o5n model=nmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 2400 100 1 0 {name=xan model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 2400 180 1 1 {name=xap model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 2400 260 1 0 {name=xbn model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 2400 340 1 1 {name=xbp model=pmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 2640 170 2 1 {name=outp model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 2640 270 0 0 {name=outn model=nmos_lvt l=20n nfin=2}
C {asap7/cap.sym} 0 1060 0 0 {name=Cw_chopb value="\{cwire*cscale\}"}
C {asap7/cap.sym} 160 1060 0 0 {name=Cw_duty_hi value="\{cwire*cscale\}"}
C {asap7/cap.sym} 320 1060 0 0 {name=Cw_inn value="\{cwire*cscale\}"}
C {asap7/cap.sym} 480 1060 0 0 {name=Cw_inp value="\{cwire*cscale\}"}
C {asap7/cap.sym} 640 1060 0 0 {name=Cw_o1 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 800 1060 0 0 {name=Cw_o2 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 960 1060 0 0 {name=Cw_o3 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1120 1060 0 0 {name=Cw_o4 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1280 1060 0 0 {name=Cw_o5 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1440 1060 0 0 {name=Cw_ref value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1600 1060 0 0 {name=Cw_s1 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1760 1060 0 0 {name=Cw_s2 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1920 1060 0 0 {name=Cw_s3 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2080 1060 0 0 {name=Cw_tail value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2240 1060 0 0 {name=Cw_xo value="\{cwire*cscale\}"}
C {lab_pin.sym} 20 650 0 1 {name=l1 lab=vdd}
T {1 fin: static} 25 600 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 750 0 1 {name=l2 lab=vss}
T {1 fin: static} 25 772 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 620 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 80 700 0 1 {name=l4 lab=chopb}
T {half supply, 50k like the averaging rc} 315 302 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 260 0 1 {name=l5 lab=vdd}
T {half supply} 315 402 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 420 0 1 {name=l6 lab=vss}
T {same tau as avg, supply steps cancel} 330 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 390 400 0 1 {name=l7 lab=vss}
C {lab_wire.sym} 480 340 0 0 {name=l8 lab=ref}
C {lab_pin.sym} 600 60 0 0 {name=l9 lab=vss}
T {2 fins: chop swap, dc only} 645 30 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 100 0 0 {name=l10 lab=vdd}
T {2 fins: chop swap, dc only} 645 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 20 1 1 {name=l11 lab=chop}
C {lab_pin.sym} 600 140 3 1 {name=l12 lab=chopb}
C {lab_pin.sym} 600 220 0 0 {name=l13 lab=vss}
T {2 fins: chop swap, dc only} 645 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 260 0 0 {name=l14 lab=vdd}
T {2 fins: chop swap, dc only} 645 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 180 1 1 {name=l15 lab=chopb}
C {lab_pin.sym} 600 300 3 1 {name=l16 lab=chop}
C {lab_pin.sym} 600 420 0 0 {name=l17 lab=vss}
T {2 fins: chop swap, dc only} 645 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 460 0 0 {name=l18 lab=vdd}
T {2 fins: chop swap, dc only} 645 490 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 380 1 1 {name=l19 lab=chop}
C {lab_pin.sym} 600 500 3 1 {name=l20 lab=chopb}
C {lab_pin.sym} 600 580 0 0 {name=l21 lab=vss}
T {2 fins: chop swap, dc only} 645 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 620 0 0 {name=l22 lab=vdd}
T {2 fins: chop swap, dc only} 645 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 540 1 1 {name=l23 lab=chopb}
C {lab_pin.sym} 600 660 3 1 {name=l24 lab=chop}
C {lab_pin.sym} 1020 80 0 1 {name=l25 lab=vdd}
T {8 fins: diode for the 10 ua bias sink} 1025 102 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 80 0 1 {name=l26 lab=vdd}
T {8 fins: 10 ua tail} 1305 102 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 140 0 0 {name=l27 lab=isnk_det}
C {lab_wire.sym} 1250 160 0 0 {name=l28 lab=tail}
C {lab_pin.sym} 1200 210 0 1 {name=l29 lab=vdd}
T {720 fins: 3 sigma offset 1.9 mv, 0.27% duty} 900 262 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 210 0 0 {name=l30 lab=vdd}
T {720 fins: matched pair} 1445 232 0 0 0.15 0.15 {}
C {lab_wire.sym} 800 160 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 760 520 0 1 {name=l32 lab=inn}
C {lab_pin.sym} 1440 210 0 1 {name=l33 lab=inn}
C {lab_pin.sym} 1200 330 0 0 {name=l34 lab=vss}
T {128 fins with 25k: load offset 0.27 mv sigma} 930 352 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 330 0 1 {name=l35 lab=vss}
T {128 fins: mirror} 1405 352 0 0 0.15 0.15 {}
C {lab_wire.sym} 1270 270 0 0 {name=l36 lab=o1}
T {degeneration, gm r about 4} 1020 442 0 0 0.15 0.15 {}
C {lab_wire.sym} 1200 380 0 0 {name=l37 lab=s1}
T {degeneration} 1415 442 0 0 0.15 0.15 {}
C {lab_wire.sym} 1400 380 0 0 {name=l38 lab=s2}
C {lab_pin.sym} 1700 80 0 1 {name=l39 lab=vdd}
T {8 fins: 10 ua second stage} 1705 102 0 0 0.15 0.15 {}
C {lab_pin.sym} 1660 80 0 0 {name=l40 lab=isnk_det}
C {lab_pin.sym} 1700 330 0 1 {name=l41 lab=vss}
T {256 fins: twice the load at twice the current} 1705 352 0 0 0.15 0.15 {}
C {lab_wire.sym} 1500 270 0 0 {name=l42 lab=o2}
T {half of r1, no systematic offset} 1715 442 0 0 0.15 0.15 {}
C {lab_wire.sym} 1700 380 0 0 {name=l43 lab=s3}
C {lab_pin.sym} 1900 150 0 1 {name=l44 lab=vdd}
T {1 fin: restores logic levels} 1905 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 1900 250 0 1 {name=l45 lab=vss}
T {1 fin: restores logic levels} 1905 272 0 0 0.15 0.15 {}
C {lab_wire.sym} 1780 200 0 0 {name=l46 lab=o3}
C {lab_pin.sym} 2120 150 0 1 {name=l47 lab=vdd}
T {1 fin: complement for the chop swap} 2125 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 250 0 1 {name=l48 lab=vss}
T {1 fin: complement for the chop swap} 2125 272 0 0 0.15 0.15 {}
C {lab_wire.sym} 1980 200 0 0 {name=l49 lab=o4}
C {lab_pin.sym} 2400 120 0 0 {name=l50 lab=vss}
T {1 fin: undoes the input swap} 2445 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 160 0 0 {name=l51 lab=vdd}
T {1 fin: undoes the input swap} 2445 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 80 1 1 {name=l52 lab=chopb}
C {lab_pin.sym} 2400 200 3 1 {name=l53 lab=chop}
C {lab_pin.sym} 2400 280 0 0 {name=l54 lab=vss}
T {1 fin: undoes the input swap} 2445 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 320 0 0 {name=l55 lab=vdd}
T {1 fin: undoes the input swap} 2445 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 240 1 1 {name=l56 lab=chop}
C {lab_pin.sym} 2400 360 3 1 {name=l57 lab=chopb}
C {lab_wire.sym} 2180 200 0 0 {name=l58 lab=o5}
C {lab_pin.sym} 2660 170 0 1 {name=l59 lab=vdd}
T {2 fins: drives the controller input} 2665 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 270 0 1 {name=l60 lab=vss}
T {2 fins: drives the controller input} 2665 292 0 0 0.15 0.15 {}
C {lab_wire.sym} 2520 220 0 0 {name=l61 lab=xo}
T {wire load on every local net} 0 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1030 0 1 {name=l62 lab=chopb}
C {lab_pin.sym} 160 1030 0 1 {name=l63 lab=duty_hi}
C {lab_pin.sym} 320 1030 0 1 {name=l64 lab=inn}
C {lab_pin.sym} 480 1030 0 1 {name=l65 lab=inp}
C {lab_pin.sym} 640 1030 0 1 {name=l66 lab=o1}
C {lab_pin.sym} 800 1030 0 1 {name=l67 lab=o2}
C {lab_pin.sym} 960 1030 0 1 {name=l68 lab=o3}
C {lab_pin.sym} 1120 1030 0 1 {name=l69 lab=o4}
C {lab_pin.sym} 1280 1030 0 1 {name=l70 lab=o5}
C {lab_pin.sym} 1440 1030 0 1 {name=l71 lab=ref}
C {lab_pin.sym} 1600 1030 0 1 {name=l72 lab=s1}
C {lab_pin.sym} 1760 1030 0 1 {name=l73 lab=s2}
C {lab_pin.sym} 1920 1030 0 1 {name=l74 lab=s3}
C {lab_pin.sym} 2080 1030 0 1 {name=l75 lab=tail}
C {lab_pin.sym} 2240 1030 0 1 {name=l76 lab=xo}
C {lab_pin.sym} -40 1090 0 0 {name=l77 lab=vss}
N -160 0 2660 0 {}
N -160 800 2660 800 {}
N 20 680 20 720 {}
N -20 650 -40 650 {}
N -40 650 -40 750 {}
N -40 750 -20 750 {}
N 20 780 20 800 {}
N -160 700 -40 700 {}
N 20 700 80 700 {}
N 300 320 300 360 {}
N 300 340 480 340 {}
N 570 60 570 100 {}
N 630 60 630 100 {}
N 570 220 570 260 {}
N 630 220 630 260 {}
N 630 100 630 220 {}
N 570 420 570 460 {}
N 630 420 630 460 {}
N 570 580 570 620 {}
N 630 580 630 620 {}
N 630 460 630 580 {}
N -160 340 100 340 {}
N 100 240 100 440 {}
N 100 240 570 240 {}
N 100 440 570 440 {}
N 480 80 480 600 {}
N 480 80 570 80 {}
N 480 600 570 600 {}
N 1020 50 1020 0 {}
N 1300 50 1300 0 {}
N 1020 110 1020 140 {}
N 980 80 960 80 {}
N 960 80 960 140 {}
N 960 140 1240 140 {}
N 1240 140 1240 80 {}
N 1240 80 1260 80 {}
N 1300 110 1300 160 {}
N 1200 160 1400 160 {}
N 1200 160 1200 180 {}
N 1400 160 1400 180 {}
N 630 160 900 160 {}
N 900 160 900 210 {}
N 900 210 1160 210 {}
N 630 520 760 520 {}
N 1200 240 1200 300 {}
N 1400 240 1400 300 {}
N 1240 330 1360 330 {}
N 1200 270 1270 270 {}
N 1270 270 1270 330 {}
N 1200 360 1200 400 {}
N 1200 460 1200 800 {}
N 1400 360 1400 400 {}
N 1400 460 1400 800 {}
N 1700 50 1700 0 {}
N 1400 270 1600 270 {}
N 1600 270 1600 330 {}
N 1600 330 1660 330 {}
N 1700 110 1700 300 {}
N 1700 360 1700 400 {}
N 1700 460 1700 800 {}
N 1900 180 1900 220 {}
N 1860 150 1840 150 {}
N 1840 150 1840 250 {}
N 1840 250 1860 250 {}
N 1900 120 1900 0 {}
N 1900 280 1900 800 {}
N 1700 200 1840 200 {}
N 2120 180 2120 220 {}
N 2080 150 2060 150 {}
N 2060 150 2060 250 {}
N 2060 250 2080 250 {}
N 2120 120 2120 0 {}
N 2120 280 2120 800 {}
N 1900 200 2060 200 {}
N 2370 120 2370 160 {}
N 2430 120 2430 160 {}
N 2370 280 2370 320 {}
N 2430 280 2430 320 {}
N 2430 160 2430 280 {}
N 2120 200 2250 200 {}
N 2250 200 2250 140 {}
N 2250 140 2370 140 {}
N 2000 200 2000 400 {}
N 2000 400 2300 400 {}
N 2300 400 2300 300 {}
N 2300 300 2370 300 {}
N 2660 200 2660 240 {}
N 2620 170 2600 170 {}
N 2600 170 2600 270 {}
N 2600 270 2620 270 {}
N 2660 140 2660 0 {}
N 2660 300 2660 800 {}
N 2430 220 2600 220 {}
N 2660 220 2800 220 {}
N -40 1090 2240 1090 {}
