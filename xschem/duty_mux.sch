v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 40 0 0 {name=p1 lab=avg0}
C {ipin.sym} -160 200 0 0 {name=p2 lab=avg1}
C {ipin.sym} -160 400 0 0 {name=p3 lab=avg2}
C {ipin.sym} -160 560 0 0 {name=p4 lab=avg3}
C {ipin.sym} -160 760 0 0 {name=p5 lab=avg4}
C {ipin.sym} -160 920 0 0 {name=p6 lab=avg5}
C {ipin.sym} -160 1120 0 0 {name=p7 lab=avg6}
C {ipin.sym} -160 1280 0 0 {name=p8 lab=avg7}
C {ipin.sym} -160 1510 0 0 {name=p9 lab=sel0}
C {ipin.sym} -160 1550 0 0 {name=p10 lab=sel1}
C {ipin.sym} -160 1590 0 0 {name=p11 lab=sel2}
C {opin.sym} 1320 660 0 0 {name=p12 lab=out}
C {iopin.sym} -160 1420 0 1 {name=p13 lab=vdd}
C {iopin.sym} -160 1680 0 1 {name=p14 lab=vss}
C {asap7/pfet.sym} 200 1500 2 1 {name=sel0p model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 200 1600 0 0 {name=sel0n model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 500 1500 2 1 {name=sel1p model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 500 1600 0 0 {name=sel1n model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 800 1500 2 1 {name=sel2p model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 800 1600 0 0 {name=sel2n model=nmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 300 0 1 0 {name=l1a0n model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 300 80 1 1 {name=l1a0p model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 300 160 1 0 {name=l1b0n model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 300 240 1 1 {name=l1b0p model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 300 360 1 0 {name=l1a1n model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 300 440 1 1 {name=l1a1p model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 300 520 1 0 {name=l1b1n model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 300 600 1 1 {name=l1b1p model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 300 720 1 0 {name=l1a2n model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 300 800 1 1 {name=l1a2p model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 300 880 1 0 {name=l1b2n model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 300 960 1 1 {name=l1b2p model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 300 1080 1 0 {name=l1a3n model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 300 1160 1 1 {name=l1a3p model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 300 1240 1 0 {name=l1b3n model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 300 1320 1 1 {name=l1b3p model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 700 140 1 0 {name=l2a0n model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 700 220 1 1 {name=l2a0p model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 700 300 1 0 {name=l2b0n model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 700 380 1 1 {name=l2b0p model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 700 860 1 0 {name=l2a1n model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 700 940 1 1 {name=l2a1p model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 700 1020 1 0 {name=l2b1n model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 700 1100 1 1 {name=l2b1p model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 1100 540 1 0 {name=l3an model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 1100 620 1 1 {name=l3ap model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 1100 700 1 0 {name=l3bn model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 1100 780 1 1 {name=l3bp model=pmos_lvt l=20n nfin=1}
C {asap7/cap.sym} 0 1860 0 0 {name=Cw_m0 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 160 1860 0 0 {name=Cw_m1 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 320 1860 0 0 {name=Cw_m2 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 480 1860 0 0 {name=Cw_m3 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 960 1860 0 0 {name=Cw_out value="\{cwire*cscale\}"}
C {asap7/cap.sym} 640 1860 0 0 {name=Cw_q0 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 800 1860 0 0 {name=Cw_q1 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1120 1860 0 0 {name=Cw_selb0 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1280 1860 0 0 {name=Cw_selb1 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1440 1860 0 0 {name=Cw_selb2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 300 20 0 0 {name=l1 lab=vss}
T {1 fin: dc levels only} 345 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 60 0 0 {name=l2 lab=vdd}
T {1 fin: dc levels only} 345 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -20 1 1 {name=l3 lab=selb0}
C {lab_pin.sym} 300 100 3 1 {name=l4 lab=sel0}
C {lab_pin.sym} 300 180 0 0 {name=l5 lab=vss}
T {1 fin: dc levels only} 345 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 220 0 0 {name=l6 lab=vdd}
T {1 fin: dc levels only} 345 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 140 1 1 {name=l7 lab=sel0}
C {lab_pin.sym} 300 260 3 1 {name=l8 lab=selb0}
C {lab_pin.sym} 300 380 0 0 {name=l9 lab=vss}
T {1 fin: dc levels only} 345 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 420 0 0 {name=l10 lab=vdd}
T {1 fin: dc levels only} 345 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 340 1 1 {name=l11 lab=selb0}
C {lab_pin.sym} 300 460 3 1 {name=l12 lab=sel0}
C {lab_pin.sym} 300 540 0 0 {name=l13 lab=vss}
T {1 fin: dc levels only} 345 510 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 580 0 0 {name=l14 lab=vdd}
T {1 fin: dc levels only} 345 610 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 500 1 1 {name=l15 lab=sel0}
C {lab_pin.sym} 300 620 3 1 {name=l16 lab=selb0}
C {lab_pin.sym} 300 740 0 0 {name=l17 lab=vss}
T {1 fin: dc levels only} 345 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 780 0 0 {name=l18 lab=vdd}
T {1 fin: dc levels only} 345 810 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 700 1 1 {name=l19 lab=selb0}
C {lab_pin.sym} 300 820 3 1 {name=l20 lab=sel0}
C {lab_pin.sym} 300 900 0 0 {name=l21 lab=vss}
T {1 fin: dc levels only} 345 870 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 940 0 0 {name=l22 lab=vdd}
T {1 fin: dc levels only} 345 970 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 860 1 1 {name=l23 lab=sel0}
C {lab_pin.sym} 300 980 3 1 {name=l24 lab=selb0}
C {lab_pin.sym} 300 1100 0 0 {name=l25 lab=vss}
T {1 fin: dc levels only} 345 1070 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 1140 0 0 {name=l26 lab=vdd}
T {1 fin: dc levels only} 345 1170 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 1060 1 1 {name=l27 lab=selb0}
C {lab_pin.sym} 300 1180 3 1 {name=l28 lab=sel0}
C {lab_pin.sym} 300 1260 0 0 {name=l29 lab=vss}
T {1 fin: dc levels only} 345 1230 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 1300 0 0 {name=l30 lab=vdd}
T {1 fin: dc levels only} 345 1330 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 1220 1 1 {name=l31 lab=sel0}
C {lab_pin.sym} 300 1340 3 1 {name=l32 lab=selb0}
C {lab_pin.sym} 700 160 0 0 {name=l33 lab=vss}
T {1 fin: dc levels only} 745 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 200 0 0 {name=l34 lab=vdd}
T {1 fin: dc levels only} 745 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 120 1 1 {name=l35 lab=selb1}
C {lab_pin.sym} 700 240 3 1 {name=l36 lab=sel1}
C {lab_pin.sym} 700 320 0 0 {name=l37 lab=vss}
T {1 fin: dc levels only} 745 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 360 0 0 {name=l38 lab=vdd}
T {1 fin: dc levels only} 745 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 280 1 1 {name=l39 lab=sel1}
C {lab_pin.sym} 700 400 3 1 {name=l40 lab=selb1}
C {lab_wire.sym} 420 120 0 0 {name=l41 lab=m0}
C {lab_wire.sym} 420 480 0 0 {name=l42 lab=m1}
C {lab_pin.sym} 700 880 0 0 {name=l43 lab=vss}
T {1 fin: dc levels only} 745 850 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 920 0 0 {name=l44 lab=vdd}
T {1 fin: dc levels only} 745 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 840 1 1 {name=l45 lab=selb1}
C {lab_pin.sym} 700 960 3 1 {name=l46 lab=sel1}
C {lab_pin.sym} 700 1040 0 0 {name=l47 lab=vss}
T {1 fin: dc levels only} 745 1010 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 1080 0 0 {name=l48 lab=vdd}
T {1 fin: dc levels only} 745 1110 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 1000 1 1 {name=l49 lab=sel1}
C {lab_pin.sym} 700 1120 3 1 {name=l50 lab=selb1}
C {lab_wire.sym} 420 840 0 0 {name=l51 lab=m2}
C {lab_wire.sym} 420 1200 0 0 {name=l52 lab=m3}
C {lab_pin.sym} 1100 560 0 0 {name=l53 lab=vss}
T {1 fin: dc levels only} 1145 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 600 0 0 {name=l54 lab=vdd}
T {1 fin: dc levels only} 1145 630 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 520 1 1 {name=l55 lab=selb2}
C {lab_pin.sym} 1100 640 3 1 {name=l56 lab=sel2}
C {lab_pin.sym} 1100 720 0 0 {name=l57 lab=vss}
T {1 fin: dc levels only} 1145 690 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 760 0 0 {name=l58 lab=vdd}
T {1 fin: dc levels only} 1145 790 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 680 1 1 {name=l59 lab=sel2}
C {lab_pin.sym} 1100 800 3 1 {name=l60 lab=selb2}
C {lab_wire.sym} 820 260 0 0 {name=l61 lab=q0}
C {lab_wire.sym} 820 980 0 0 {name=l62 lab=q1}
C {lab_pin.sym} 220 1500 0 1 {name=l63 lab=vdd}
T {1 fin: static select} 225 1450 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1600 0 1 {name=l64 lab=vss}
T {1 fin: static select} 225 1622 0 0 0.15 0.15 {}
C {lab_pin.sym} 160 1550 0 0 {name=l65 lab=sel0}
C {lab_pin.sym} 300 1550 0 1 {name=l66 lab=selb0}
C {lab_pin.sym} 520 1500 0 1 {name=l67 lab=vdd}
T {1 fin: static select} 525 1450 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1600 0 1 {name=l68 lab=vss}
T {1 fin: static select} 525 1622 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 1550 0 0 {name=l69 lab=sel1}
C {lab_pin.sym} 600 1550 0 1 {name=l70 lab=selb1}
C {lab_pin.sym} 820 1500 0 1 {name=l71 lab=vdd}
T {1 fin: static select} 825 1450 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1600 0 1 {name=l72 lab=vss}
T {1 fin: static select} 825 1622 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 1550 0 0 {name=l73 lab=sel2}
C {lab_pin.sym} 900 1550 0 1 {name=l74 lab=selb2}
T {wire load on every local net} 0 1790 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1830 0 1 {name=l75 lab=m0}
C {lab_pin.sym} 160 1830 0 1 {name=l76 lab=m1}
C {lab_pin.sym} 320 1830 0 1 {name=l77 lab=m2}
C {lab_pin.sym} 480 1830 0 1 {name=l78 lab=m3}
C {lab_pin.sym} 640 1830 0 1 {name=l79 lab=q0}
C {lab_pin.sym} 800 1830 0 1 {name=l80 lab=q1}
C {lab_pin.sym} 960 1830 0 1 {name=l81 lab=out}
C {lab_pin.sym} 1120 1830 0 1 {name=l82 lab=selb0}
C {lab_pin.sym} 1280 1830 0 1 {name=l83 lab=selb1}
C {lab_pin.sym} 1440 1830 0 1 {name=l84 lab=selb2}
C {lab_pin.sym} -40 1890 0 0 {name=l85 lab=vss}
N 270 20 270 60 {}
N 330 20 330 60 {}
N 270 180 270 220 {}
N 330 180 330 220 {}
N 330 60 330 180 {}
N -160 40 270 40 {}
N -160 200 270 200 {}
N 270 380 270 420 {}
N 330 380 330 420 {}
N 270 540 270 580 {}
N 330 540 330 580 {}
N 330 420 330 540 {}
N -160 400 270 400 {}
N -160 560 270 560 {}
N 270 740 270 780 {}
N 330 740 330 780 {}
N 270 900 270 940 {}
N 330 900 330 940 {}
N 330 780 330 900 {}
N -160 760 270 760 {}
N -160 920 270 920 {}
N 270 1100 270 1140 {}
N 330 1100 330 1140 {}
N 270 1260 270 1300 {}
N 330 1260 330 1300 {}
N 330 1140 330 1260 {}
N -160 1120 270 1120 {}
N -160 1280 270 1280 {}
N 670 160 670 200 {}
N 730 160 730 200 {}
N 670 320 670 360 {}
N 730 320 730 360 {}
N 730 200 730 320 {}
N 330 120 500 120 {}
N 500 120 500 180 {}
N 500 180 670 180 {}
N 330 480 500 480 {}
N 500 480 500 340 {}
N 500 340 670 340 {}
N 670 880 670 920 {}
N 730 880 730 920 {}
N 670 1040 670 1080 {}
N 730 1040 730 1080 {}
N 730 920 730 1040 {}
N 330 840 500 840 {}
N 500 840 500 900 {}
N 500 900 670 900 {}
N 330 1200 500 1200 {}
N 500 1200 500 1060 {}
N 500 1060 670 1060 {}
N 1070 560 1070 600 {}
N 1130 560 1130 600 {}
N 1070 720 1070 760 {}
N 1130 720 1130 760 {}
N 1130 600 1130 720 {}
N 730 260 900 260 {}
N 900 260 900 580 {}
N 900 580 1070 580 {}
N 730 980 900 980 {}
N 900 980 900 740 {}
N 900 740 1070 740 {}
N 1130 660 1320 660 {}
N -160 1420 820 1420 {}
N -160 1680 820 1680 {}
N 220 1530 220 1570 {}
N 180 1500 160 1500 {}
N 160 1500 160 1600 {}
N 160 1600 180 1600 {}
N 220 1470 220 1420 {}
N 220 1630 220 1680 {}
N 220 1550 300 1550 {}
N 520 1530 520 1570 {}
N 480 1500 460 1500 {}
N 460 1500 460 1600 {}
N 460 1600 480 1600 {}
N 520 1470 520 1420 {}
N 520 1630 520 1680 {}
N 520 1550 600 1550 {}
N 820 1530 820 1570 {}
N 780 1500 760 1500 {}
N 760 1500 760 1600 {}
N 760 1600 780 1600 {}
N 820 1470 820 1420 {}
N 820 1630 820 1680 {}
N 820 1550 900 1550 {}
N -40 1890 1440 1890 {}
