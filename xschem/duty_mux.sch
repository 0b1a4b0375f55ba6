v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=avg0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=avg1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=avg2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=avg3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=avg4}
C {ipin.sym} -400 200 0 0 {name=p6 lab=avg5}
C {ipin.sym} -400 240 0 0 {name=p7 lab=avg6}
C {ipin.sym} -400 280 0 0 {name=p8 lab=avg7}
C {ipin.sym} -400 320 0 0 {name=p9 lab=sel0}
C {ipin.sym} -400 360 0 0 {name=p10 lab=sel1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=sel2}
C {opin.sym} -400 440 0 0 {name=p12 lab=out}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=sel0p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=selb0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: static select} 25 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 0 0 0 {name=sel0n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=selb0}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=sel0}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {1 fin: static select} 345 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 640 0 0 0 {name=sel1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=selb1}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=sel1}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {1 fin: static select} 665 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 0 0 0 {name=sel1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=selb1}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=sel1}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {1 fin: static select} 985 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1280 0 0 0 {name=sel2p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=selb2}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=sel2}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
T {1 fin: static select} 1305 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 0 0 0 {name=sel2n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=selb2}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=sel2}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {1 fin: static select} 1625 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1920 0 0 0 {name=l1a0n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=m0}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=selb0}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=avg0}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
T {1 fin: dc levels only} 1945 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2240 0 0 0 {name=l1a0p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=m0}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=sel0}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=avg0}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vdd}
T {1 fin: dc levels only} 2265 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 240 0 0 {name=l1b0n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 210 0 0 {name=l33 lab=m0}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=sel0}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=avg1}
C {lab_pin.sym} 20 240 0 0 {name=l36 lab=vss}
T {1 fin: dc levels only} 25 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 320 240 0 0 {name=l1b0p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 210 0 0 {name=l37 lab=m0}
C {lab_pin.sym} 300 240 0 0 {name=l38 lab=selb0}
C {lab_pin.sym} 340 270 0 0 {name=l39 lab=avg1}
C {lab_pin.sym} 340 240 0 0 {name=l40 lab=vdd}
T {1 fin: dc levels only} 345 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 640 240 0 0 {name=l1a1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 210 0 0 {name=l41 lab=m1}
C {lab_pin.sym} 620 240 0 0 {name=l42 lab=selb0}
C {lab_pin.sym} 660 270 0 0 {name=l43 lab=avg2}
C {lab_pin.sym} 660 240 0 0 {name=l44 lab=vss}
T {1 fin: dc levels only} 665 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 960 240 0 0 {name=l1a1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 210 0 0 {name=l45 lab=m1}
C {lab_pin.sym} 940 240 0 0 {name=l46 lab=sel0}
C {lab_pin.sym} 980 270 0 0 {name=l47 lab=avg2}
C {lab_pin.sym} 980 240 0 0 {name=l48 lab=vdd}
T {1 fin: dc levels only} 985 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1280 240 0 0 {name=l1b1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 210 0 0 {name=l49 lab=m1}
C {lab_pin.sym} 1260 240 0 0 {name=l50 lab=sel0}
C {lab_pin.sym} 1300 270 0 0 {name=l51 lab=avg3}
C {lab_pin.sym} 1300 240 0 0 {name=l52 lab=vss}
T {1 fin: dc levels only} 1305 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 240 0 0 {name=l1b1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 210 0 0 {name=l53 lab=m1}
C {lab_pin.sym} 1580 240 0 0 {name=l54 lab=selb0}
C {lab_pin.sym} 1620 270 0 0 {name=l55 lab=avg3}
C {lab_pin.sym} 1620 240 0 0 {name=l56 lab=vdd}
T {1 fin: dc levels only} 1625 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1920 240 0 0 {name=l1a2n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 210 0 0 {name=l57 lab=m2}
C {lab_pin.sym} 1900 240 0 0 {name=l58 lab=selb0}
C {lab_pin.sym} 1940 270 0 0 {name=l59 lab=avg4}
C {lab_pin.sym} 1940 240 0 0 {name=l60 lab=vss}
T {1 fin: dc levels only} 1945 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2240 240 0 0 {name=l1a2p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2260 210 0 0 {name=l61 lab=m2}
C {lab_pin.sym} 2220 240 0 0 {name=l62 lab=sel0}
C {lab_pin.sym} 2260 270 0 0 {name=l63 lab=avg4}
C {lab_pin.sym} 2260 240 0 0 {name=l64 lab=vdd}
T {1 fin: dc levels only} 2265 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 480 0 0 {name=l1b2n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 450 0 0 {name=l65 lab=m2}
C {lab_pin.sym} -20 480 0 0 {name=l66 lab=sel0}
C {lab_pin.sym} 20 510 0 0 {name=l67 lab=avg5}
C {lab_pin.sym} 20 480 0 0 {name=l68 lab=vss}
T {1 fin: dc levels only} 25 520 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 320 480 0 0 {name=l1b2p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 450 0 0 {name=l69 lab=m2}
C {lab_pin.sym} 300 480 0 0 {name=l70 lab=selb0}
C {lab_pin.sym} 340 510 0 0 {name=l71 lab=avg5}
C {lab_pin.sym} 340 480 0 0 {name=l72 lab=vdd}
T {1 fin: dc levels only} 345 520 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 640 480 0 0 {name=l1a3n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 450 0 0 {name=l73 lab=m3}
C {lab_pin.sym} 620 480 0 0 {name=l74 lab=selb0}
C {lab_pin.sym} 660 510 0 0 {name=l75 lab=avg6}
C {lab_pin.sym} 660 480 0 0 {name=l76 lab=vss}
T {1 fin: dc levels only} 665 520 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 960 480 0 0 {name=l1a3p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 450 0 0 {name=l77 lab=m3}
C {lab_pin.sym} 940 480 0 0 {name=l78 lab=sel0}
C {lab_pin.sym} 980 510 0 0 {name=l79 lab=avg6}
C {lab_pin.sym} 980 480 0 0 {name=l80 lab=vdd}
T {1 fin: dc levels only} 985 520 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1280 480 0 0 {name=l1b3n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 450 0 0 {name=l81 lab=m3}
C {lab_pin.sym} 1260 480 0 0 {name=l82 lab=sel0}
C {lab_pin.sym} 1300 510 0 0 {name=l83 lab=avg7}
C {lab_pin.sym} 1300 480 0 0 {name=l84 lab=vss}
T {1 fin: dc levels only} 1305 520 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 480 0 0 {name=l1b3p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 450 0 0 {name=l85 lab=m3}
C {lab_pin.sym} 1580 480 0 0 {name=l86 lab=selb0}
C {lab_pin.sym} 1620 510 0 0 {name=l87 lab=avg7}
C {lab_pin.sym} 1620 480 0 0 {name=l88 lab=vdd}
T {1 fin: dc levels only} 1625 520 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1920 480 0 0 {name=l2a0n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 450 0 0 {name=l89 lab=q0}
C {lab_pin.sym} 1900 480 0 0 {name=l90 lab=selb1}
C {lab_pin.sym} 1940 510 0 0 {name=l91 lab=m0}
C {lab_pin.sym} 1940 480 0 0 {name=l92 lab=vss}
T {1 fin: dc levels only} 1945 520 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2240 480 0 0 {name=l2a0p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2260 450 0 0 {name=l93 lab=q0}
C {lab_pin.sym} 2220 480 0 0 {name=l94 lab=sel1}
C {lab_pin.sym} 2260 510 0 0 {name=l95 lab=m0}
C {lab_pin.sym} 2260 480 0 0 {name=l96 lab=vdd}
T {1 fin: dc levels only} 2265 520 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 720 0 0 {name=l2b0n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 690 0 0 {name=l97 lab=q0}
C {lab_pin.sym} -20 720 0 0 {name=l98 lab=sel1}
C {lab_pin.sym} 20 750 0 0 {name=l99 lab=m1}
C {lab_pin.sym} 20 720 0 0 {name=l100 lab=vss}
T {1 fin: dc levels only} 25 760 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 320 720 0 0 {name=l2b0p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 690 0 0 {name=l101 lab=q0}
C {lab_pin.sym} 300 720 0 0 {name=l102 lab=selb1}
C {lab_pin.sym} 340 750 0 0 {name=l103 lab=m1}
C {lab_pin.sym} 340 720 0 0 {name=l104 lab=vdd}
T {1 fin: dc levels only} 345 760 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 640 720 0 0 {name=l2a1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 690 0 0 {name=l105 lab=q1}
C {lab_pin.sym} 620 720 0 0 {name=l106 lab=selb1}
C {lab_pin.sym} 660 750 0 0 {name=l107 lab=m2}
C {lab_pin.sym} 660 720 0 0 {name=l108 lab=vss}
T {1 fin: dc levels only} 665 760 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 960 720 0 0 {name=l2a1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 690 0 0 {name=l109 lab=q1}
C {lab_pin.sym} 940 720 0 0 {name=l110 lab=sel1}
C {lab_pin.sym} 980 750 0 0 {name=l111 lab=m2}
C {lab_pin.sym} 980 720 0 0 {name=l112 lab=vdd}
T {1 fin: dc levels only} 985 760 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1280 720 0 0 {name=l2b1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 690 0 0 {name=l113 lab=q1}
C {lab_pin.sym} 1260 720 0 0 {name=l114 lab=sel1}
C {lab_pin.sym} 1300 750 0 0 {name=l115 lab=m3}
C {lab_pin.sym} 1300 720 0 0 {name=l116 lab=vss}
T {1 fin: dc levels only} 1305 760 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 720 0 0 {name=l2b1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 690 0 0 {name=l117 lab=q1}
C {lab_pin.sym} 1580 720 0 0 {name=l118 lab=selb1}
C {lab_pin.sym} 1620 750 0 0 {name=l119 lab=m3}
C {lab_pin.sym} 1620 720 0 0 {name=l120 lab=vdd}
T {1 fin: dc levels only} 1625 760 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1920 720 0 0 {name=l3an model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 690 0 0 {name=l121 lab=out}
C {lab_pin.sym} 1900 720 0 0 {name=l122 lab=selb2}
C {lab_pin.sym} 1940 750 0 0 {name=l123 lab=q0}
C {lab_pin.sym} 1940 720 0 0 {name=l124 lab=vss}
T {1 fin: dc levels only} 1945 760 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2240 720 0 0 {name=l3ap model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2260 690 0 0 {name=l125 lab=out}
C {lab_pin.sym} 2220 720 0 0 {name=l126 lab=sel2}
C {lab_pin.sym} 2260 750 0 0 {name=l127 lab=q0}
C {lab_pin.sym} 2260 720 0 0 {name=l128 lab=vdd}
T {1 fin: dc levels only} 2265 760 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 960 0 0 {name=l3bn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 930 0 0 {name=l129 lab=out}
C {lab_pin.sym} -20 960 0 0 {name=l130 lab=sel2}
C {lab_pin.sym} 20 990 0 0 {name=l131 lab=q1}
C {lab_pin.sym} 20 960 0 0 {name=l132 lab=vss}
T {1 fin: dc levels only} 25 1000 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 320 960 0 0 {name=l3bp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 930 0 0 {name=l133 lab=out}
C {lab_pin.sym} 300 960 0 0 {name=l134 lab=selb2}
C {lab_pin.sym} 340 990 0 0 {name=l135 lab=q1}
C {lab_pin.sym} 340 960 0 0 {name=l136 lab=vdd}
T {1 fin: dc levels only} 345 1000 0 0 0.15 0.15 {}
C {asap7/cap.sym} 640 960 0 0 {name=Cw_m0 value="\{cwire*cscale\}"}
C {lab_pin.sym} 640 930 0 0 {name=l137 lab=m0}
C {lab_pin.sym} 640 990 0 0 {name=l138 lab=vss}
C {asap7/cap.sym} 960 960 0 0 {name=Cw_m1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 960 930 0 0 {name=l139 lab=m1}
C {lab_pin.sym} 960 990 0 0 {name=l140 lab=vss}
C {asap7/cap.sym} 1280 960 0 0 {name=Cw_m2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1280 930 0 0 {name=l141 lab=m2}
C {lab_pin.sym} 1280 990 0 0 {name=l142 lab=vss}
C {asap7/cap.sym} 1600 960 0 0 {name=Cw_m3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 930 0 0 {name=l143 lab=m3}
C {lab_pin.sym} 1600 990 0 0 {name=l144 lab=vss}
C {asap7/cap.sym} 1920 960 0 0 {name=Cw_out value="\{cwire*cscale\}"}
C {lab_pin.sym} 1920 930 0 0 {name=l145 lab=out}
C {lab_pin.sym} 1920 990 0 0 {name=l146 lab=vss}
C {asap7/cap.sym} 2240 960 0 0 {name=Cw_q0 value="\{cwire*cscale\}"}
C {lab_pin.sym} 2240 930 0 0 {name=l147 lab=q0}
C {lab_pin.sym} 2240 990 0 0 {name=l148 lab=vss}
C {asap7/cap.sym} 0 1200 0 0 {name=Cw_q1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1170 0 0 {name=l149 lab=q1}
C {lab_pin.sym} 0 1230 0 0 {name=l150 lab=vss}
C {asap7/cap.sym} 320 1200 0 0 {name=Cw_selb0 value="\{cwire*cscale\}"}
C {lab_pin.sym} 320 1170 0 0 {name=l151 lab=selb0}
C {lab_pin.sym} 320 1230 0 0 {name=l152 lab=vss}
C {asap7/cap.sym} 640 1200 0 0 {name=Cw_selb1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 640 1170 0 0 {name=l153 lab=selb1}
C {lab_pin.sym} 640 1230 0 0 {name=l154 lab=vss}
C {asap7/cap.sym} 960 1200 0 0 {name=Cw_selb2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 960 1170 0 0 {name=l155 lab=selb2}
C {lab_pin.sym} 960 1230 0 0 {name=l156 lab=vss}
