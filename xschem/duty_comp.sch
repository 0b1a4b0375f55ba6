v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=avg}
C {ipin.sym} -400 40 0 0 {name=p2 lab=chop}
C {iopin.sym} -400 80 0 0 {name=p3 lab=isnk_det}
C {opin.sym} -400 120 0 0 {name=p4 lab=duty_hi}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=chopp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=chopb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=chop}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: static} 25 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 0 0 0 {name=chopn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=chopb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=chop}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {1 fin: static} 345 40 0 0 0.15 0.15 {}
C {asap7/res.sym} 640 0 0 0 {name=RT value="\{100k*rscale\}"}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=ref}
T {half supply, 50k like the averaging rc} 655 40 0 0 0.15 0.15 {}
C {asap7/res.sym} 960 0 0 0 {name=RB value="\{100k*rscale\}"}
C {lab_pin.sym} 960 -30 0 0 {name=l11 lab=ref}
C {lab_pin.sym} 960 30 0 0 {name=l12 lab=vss}
T {half supply} 975 40 0 0 0.15 0.15 {}
C {asap7/cap.sym} 1280 0 0 0 {name=Cr value="\{500f*cscale\}"}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=ref}
C {lab_pin.sym} 1280 30 0 0 {name=l14 lab=vss}
T {same tau as avg, supply steps cancel} 1295 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 0 0 0 {name=san model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 -30 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=chopb}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=avg}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vss}
T {2 fins: chop swap, dc only} 1625 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1920 0 0 0 {name=sap model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1940 -30 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 1900 0 0 0 {name=l20 lab=chop}
C {lab_pin.sym} 1940 30 0 0 {name=l21 lab=avg}
C {lab_pin.sym} 1940 0 0 0 {name=l22 lab=vdd}
T {2 fins: chop swap, dc only} 1945 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2240 0 0 0 {name=srn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2260 -30 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 2220 0 0 0 {name=l24 lab=chop}
C {lab_pin.sym} 2260 30 0 0 {name=l25 lab=ref}
C {lab_pin.sym} 2260 0 0 0 {name=l26 lab=vss}
T {2 fins: chop swap, dc only} 2265 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 240 0 0 {name=srp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 210 0 0 {name=l27 lab=inp}
C {lab_pin.sym} -20 240 0 0 {name=l28 lab=chopb}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=ref}
C {lab_pin.sym} 20 240 0 0 {name=l30 lab=vdd}
T {2 fins: chop swap, dc only} 25 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 240 0 0 {name=trn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 210 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 300 240 0 0 {name=l32 lab=chopb}
C {lab_pin.sym} 340 270 0 0 {name=l33 lab=ref}
C {lab_pin.sym} 340 240 0 0 {name=l34 lab=vss}
T {2 fins: chop swap, dc only} 345 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 640 240 0 0 {name=trp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 210 0 0 {name=l35 lab=inn}
C {lab_pin.sym} 620 240 0 0 {name=l36 lab=chop}
C {lab_pin.sym} 660 270 0 0 {name=l37 lab=ref}
C {lab_pin.sym} 660 240 0 0 {name=l38 lab=vdd}
T {2 fins: chop swap, dc only} 665 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 240 0 0 {name=tan model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 210 0 0 {name=l39 lab=inn}
C {lab_pin.sym} 940 240 0 0 {name=l40 lab=chop}
C {lab_pin.sym} 980 270 0 0 {name=l41 lab=avg}
C {lab_pin.sym} 980 240 0 0 {name=l42 lab=vss}
T {2 fins: chop swap, dc only} 985 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1280 240 0 0 {name=tap model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 210 0 0 {name=l43 lab=inn}
C {lab_pin.sym} 1260 240 0 0 {name=l44 lab=chopb}
C {lab_pin.sym} 1300 270 0 0 {name=l45 lab=avg}
C {lab_pin.sym} 1300 240 0 0 {name=l46 lab=vdd}
T {2 fins: chop swap, dc only} 1305 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 240 0 0 {name=bias model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1620 210 0 0 {name=l47 lab=isnk_det}
C {lab_pin.sym} 1580 240 0 0 {name=l48 lab=isnk_det}
C {lab_pin.sym} 1620 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1620 240 0 0 {name=l50 lab=vdd}
T {8 fins: diode for the 10 ua bias sink} 1625 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1920 240 0 0 {name=tail model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1940 210 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 1900 240 0 0 {name=l52 lab=isnk_det}
C {lab_pin.sym} 1940 270 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1940 240 0 0 {name=l54 lab=vdd}
T {8 fins: 10 ua tail} 1945 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2240 240 0 0 {name=in1 model=pmos_lvt l=20n nfin=720}
C {lab_pin.sym} 2260 210 0 0 {name=l55 lab=o1}
C {lab_pin.sym} 2220 240 0 0 {name=l56 lab=inp}
C {lab_pin.sym} 2260 270 0 0 {name=l57 lab=tail}
C {lab_pin.sym} 2260 240 0 0 {name=l58 lab=vdd}
T {720 fins: 3 sigma offset 1.9 mv, 0.27% duty} 2265 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 480 0 0 {name=in2 model=pmos_lvt l=20n nfin=720}
C {lab_pin.sym} 20 450 0 0 {name=l59 lab=o2}
C {lab_pin.sym} -20 480 0 0 {name=l60 lab=inn}
C {lab_pin.sym} 20 510 0 0 {name=l61 lab=tail}
C {lab_pin.sym} 20 480 0 0 {name=l62 lab=vdd}
T {720 fins: matched pair} 25 520 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 480 0 0 {name=ld1 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 340 450 0 0 {name=l63 lab=o1}
C {lab_pin.sym} 300 480 0 0 {name=l64 lab=o1}
C {lab_pin.sym} 340 510 0 0 {name=l65 lab=s1}
C {lab_pin.sym} 340 480 0 0 {name=l66 lab=vss}
T {128 fins with 25k: load offset 0.27 mv sigma} 345 520 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 640 480 0 0 {name=ld2 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 660 450 0 0 {name=l67 lab=o2}
C {lab_pin.sym} 620 480 0 0 {name=l68 lab=o1}
C {lab_pin.sym} 660 510 0 0 {name=l69 lab=s2}
C {lab_pin.sym} 660 480 0 0 {name=l70 lab=vss}
T {128 fins: mirror} 665 520 0 0 0.15 0.15 {}
C {asap7/res.sym} 960 480 0 0 {name=R1 value="\{25k*rscale\}"}
C {lab_pin.sym} 960 450 0 0 {name=l71 lab=s1}
C {lab_pin.sym} 960 510 0 0 {name=l72 lab=vss}
T {degeneration, gm r about 4} 975 520 0 0 0.15 0.15 {}
C {asap7/res.sym} 1280 480 0 0 {name=R2 value="\{25k*rscale\}"}
C {lab_pin.sym} 1280 450 0 0 {name=l73 lab=s2}
C {lab_pin.sym} 1280 510 0 0 {name=l74 lab=vss}
T {degeneration} 1295 520 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 480 0 0 {name=gain model=nmos_lvt l=20n nfin=256}
C {lab_pin.sym} 1620 450 0 0 {name=l75 lab=o3}
C {lab_pin.sym} 1580 480 0 0 {name=l76 lab=o2}
C {lab_pin.sym} 1620 510 0 0 {name=l77 lab=s3}
C {lab_pin.sym} 1620 480 0 0 {name=l78 lab=vss}
T {256 fins: twice the load at twice the current} 1625 520 0 0 0.15 0.15 {}
C {asap7/res.sym} 1920 480 0 0 {name=R3 value="\{12.5k*rscale\}"}
C {lab_pin.sym} 1920 450 0 0 {name=l79 lab=s3}
C {lab_pin.sym} 1920 510 0 0 {name=l80 lab=vss}
T {half of r1, no systematic offset} 1935 520 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2240 480 0 0 {name=src model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2260 450 0 0 {name=l81 lab=o3}
C {lab_pin.sym} 2220 480 0 0 {name=l82 lab=isnk_det}
C {lab_pin.sym} 2260 510 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2260 480 0 0 {name=l84 lab=vdd}
T {8 fins: 10 ua second stage} 2265 520 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 720 0 0 {name=o4p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 690 0 0 {name=l85 lab=o4}
C {lab_pin.sym} -20 720 0 0 {name=l86 lab=o3}
C {lab_pin.sym} 20 750 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=l88 lab=vdd}
T {1 fin: restores logic levels} 25 760 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 720 0 0 {name=o4n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 690 0 0 {name=l89 lab=o4}
C {lab_pin.sym} 300 720 0 0 {name=l90 lab=o3}
C {lab_pin.sym} 340 750 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 340 720 0 0 {name=l92 lab=vss}
T {1 fin: restores logic levels} 345 760 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 640 720 0 0 {name=o5p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 690 0 0 {name=l93 lab=o5}
C {lab_pin.sym} 620 720 0 0 {name=l94 lab=o4}
C {lab_pin.sym} 660 750 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 660 720 0 0 {name=l96 lab=vdd}
T {1 fin: complement for the chop swap} 665 760 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 720 0 0 {name=o5n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 690 0 0 {name=l97 lab=o5}
C {lab_pin.sym} 940 720 0 0 {name=l98 lab=o4}
C {lab_pin.sym} 980 750 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 980 720 0 0 {name=l100 lab=vss}
T {1 fin: complement for the chop swap} 985 760 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1280 720 0 0 {name=xan model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 690 0 0 {name=l101 lab=xo}
C {lab_pin.sym} 1260 720 0 0 {name=l102 lab=chopb}
C {lab_pin.sym} 1300 750 0 0 {name=l103 lab=o5}
C {lab_pin.sym} 1300 720 0 0 {name=l104 lab=vss}
T {1 fin: undoes the input swap} 1305 760 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 720 0 0 {name=xap model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 690 0 0 {name=l105 lab=xo}
C {lab_pin.sym} 1580 720 0 0 {name=l106 lab=chop}
C {lab_pin.sym} 1620 750 0 0 {name=l107 lab=o5}
C {lab_pin.sym} 1620 720 0 0 {name=l108 lab=vdd}
T {1 fin: undoes the input swap} 1625 760 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1920 720 0 0 {name=xbn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 690 0 0 {name=l109 lab=xo}
C {lab_pin.sym} 1900 720 0 0 {name=l110 lab=chop}
C {lab_pin.sym} 1940 750 0 0 {name=l111 lab=o4}
C {lab_pin.sym} 1940 720 0 0 {name=l112 lab=vss}
T {1 fin: undoes the input swap} 1945 760 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2240 720 0 0 {name=xbp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2260 690 0 0 {name=l113 lab=xo}
C {lab_pin.sym} 2220 720 0 0 {name=l114 lab=chopb}
C {lab_pin.sym} 2260 750 0 0 {name=l115 lab=o4}
C {lab_pin.sym} 2260 720 0 0 {name=l116 lab=vdd}
T {1 fin: undoes the input swap} 2265 760 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 960 0 0 {name=outp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 930 0 0 {name=l117 lab=duty_hi}
C {lab_pin.sym} -20 960 0 0 {name=l118 lab=xo}
C {lab_pin.sym} 20 990 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l120 lab=vdd}
T {2 fins: drives the controller input} 25 1000 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 960 0 0 {name=outn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 930 0 0 {name=l121 lab=duty_hi}
C {lab_pin.sym} 300 960 0 0 {name=l122 lab=xo}
C {lab_pin.sym} 340 990 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 340 960 0 0 {name=l124 lab=vss}
T {2 fins: drives the controller input} 345 1000 0 0 0.15 0.15 {}
C {asap7/cap.sym} 640 960 0 0 {name=Cw_chopb value="\{cwire*cscale\}"}
C {lab_pin.sym} 640 930 0 0 {name=l125 lab=chopb}
C {lab_pin.sym} 640 990 0 0 {name=l126 lab=vss}
C {asap7/cap.sym} 960 960 0 0 {name=Cw_duty_hi value="\{cwire*cscale\}"}
C {lab_pin.sym} 960 930 0 0 {name=l127 lab=duty_hi}
C {lab_pin.sym} 960 990 0 0 {name=l128 lab=vss}
C {asap7/cap.sym} 1280 960 0 0 {name=Cw_inn value="\{cwire*cscale\}"}
C {lab_pin.sym} 1280 930 0 0 {name=l129 lab=inn}
C {lab_pin.sym} 1280 990 0 0 {name=l130 lab=vss}
C {asap7/cap.sym} 1600 960 0 0 {name=Cw_inp value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 930 0 0 {name=l131 lab=inp}
C {lab_pin.sym} 1600 990 0 0 {name=l132 lab=vss}
C {asap7/cap.sym} 1920 960 0 0 {name=Cw_o1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1920 930 0 0 {name=l133 lab=o1}
C {lab_pin.sym} 1920 990 0 0 {name=l134 lab=vss}
C {asap7/cap.sym} 2240 960 0 0 {name=Cw_o2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 2240 930 0 0 {name=l135 lab=o2}
C {lab_pin.sym} 2240 990 0 0 {name=l136 lab=vss}
C {asap7/cap.sym} 0 1200 0 0 {name=Cw_o3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1170 0 0 {name=l137 lab=o3}
C {lab_pin.sym} 0 1230 0 0 {name=l138 lab=vss}
C {asap7/cap.sym} 320 1200 0 0 {name=Cw_o4 value="\{cwire*cscale\}"}
C {lab_pin.sym} 320 1170 0 0 {name=l139 lab=o4}
C {lab_pin.sym} 320 1230 0 0 {name=l140 lab=vss}
C {asap7/cap.sym} 640 1200 0 0 {name=Cw_o5 value="\{cwire*cscale\}"}
C {lab_pin.sym} 640 1170 0 0 {name=l141 lab=o5}
C {lab_pin.sym} 640 1230 0 0 {name=l142 lab=vss}
C {asap7/cap.sym} 960 1200 0 0 {name=Cw_ref value="\{cwire*cscale\}"}
C {lab_pin.sym} 960 1170 0 0 {name=l143 lab=ref}
C {lab_pin.sym} 960 1230 0 0 {name=l144 lab=vss}
C {asap7/cap.sym} 1280 1200 0 0 {name=Cw_s1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1280 1170 0 0 {name=l145 lab=s1}
C {lab_pin.sym} 1280 1230 0 0 {name=l146 lab=vss}
C {asap7/cap.sym} 1600 1200 0 0 {name=Cw_s2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 1170 0 0 {name=l147 lab=s2}
C {lab_pin.sym} 1600 1230 0 0 {name=l148 lab=vss}
C {asap7/cap.sym} 1920 1200 0 0 {name=Cw_s3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1920 1170 0 0 {name=l149 lab=s3}
C {lab_pin.sym} 1920 1230 0 0 {name=l150 lab=vss}
C {asap7/cap.sym} 2240 1200 0 0 {name=Cw_tail value="\{cwire*cscale\}"}
C {lab_pin.sym} 2240 1170 0 0 {name=l151 lab=tail}
C {lab_pin.sym} 2240 1230 0 0 {name=l152 lab=vss}
C {asap7/cap.sym} 0 1440 0 0 {name=Cw_xo value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1410 0 0 {name=l153 lab=xo}
C {lab_pin.sym} 0 1470 0 0 {name=l154 lab=vss}
