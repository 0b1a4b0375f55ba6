v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=pclk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=prog0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=prog1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=swallow0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=swallow1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=rs}
C {ipin.sym} -400 240 0 0 {name=p7 lab=rsb}
C {opin.sym} -400 280 0 0 {name=p8 lab=mc}
C {opin.sym} -400 320 0 0 {name=p9 lab=c0}
C {opin.sym} -400 360 0 0 {name=p10 lab=c1b}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=b0_ck model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=b0_x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pclk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=b0_a}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: clocked, kept next to x} 25 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 320 0 0 0 {name=b0_p0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=b0_b}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=c0b}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {1 fin: slow counter logic} 345 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 640 0 0 0 {name=b0_p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=b0_a}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=c1b}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=b0_b}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {1 fin: slow counter logic} 665 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 960 0 0 0 {name=b0_p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=b0_a}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=prog0}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=b0_b}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {1 fin: static input} 985 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1280 0 0 0 {name=b0_n0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=b0_x}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=c0b}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {1 fin: slow counter logic} 1305 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 0 0 0 {name=b0_n1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=b0_x}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=c1b}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=b0_s}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {1 fin: slow counter logic} 1625 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1920 0 0 0 {name=b0_n2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=b0_s}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=prog0}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
T {1 fin: static input} 1945 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2240 0 0 0 {name=b0_pre model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=b0_y}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=pclk}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vdd}
T {1 fins: precharges y} 2265 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 200 0 0 {name=b0_evx model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=b0_y}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=b0_x}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=b0_m}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {1 fins: discharges y} 25 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 200 0 0 {name=b0_evc model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 170 0 0 {name=l37 lab=b0_m}
C {lab_pin.sym} 300 200 0 0 {name=l38 lab=pclk}
C {lab_pin.sym} 340 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l40 lab=vss}
T {1 fins: clocked foot} 345 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 640 200 0 0 {name=b0_up model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 170 0 0 {name=l41 lab=c0b}
C {lab_pin.sym} 620 200 0 0 {name=l42 lab=b0_y}
C {lab_pin.sym} 660 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 660 200 0 0 {name=l44 lab=vdd}
T {1 fins: output pull-up} 665 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 200 0 0 {name=b0_dnc model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 170 0 0 {name=l45 lab=c0b}
C {lab_pin.sym} 940 200 0 0 {name=l46 lab=pclk}
C {lab_pin.sym} 980 230 0 0 {name=l47 lab=b0_k}
C {lab_pin.sym} 980 200 0 0 {name=l48 lab=vss}
T {1 fins: clock next to output} 985 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1280 200 0 0 {name=b0_dny model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 170 0 0 {name=l49 lab=b0_k}
C {lab_pin.sym} 1260 200 0 0 {name=l50 lab=b0_y}
C {lab_pin.sym} 1300 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l52 lab=vss}
T {1 fins: output pull-down} 1305 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 200 0 0 {name=b0_rst model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 170 0 0 {name=l53 lab=c0b}
C {lab_pin.sym} 1580 200 0 0 {name=l54 lab=rsb}
C {lab_pin.sym} 1620 230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1620 200 0 0 {name=l56 lab=vdd}
T {1 fin: holds c0 low in reset} 1625 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1920 200 0 0 {name=b1_ck model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 170 0 0 {name=l57 lab=b1_x}
C {lab_pin.sym} 1900 200 0 0 {name=l58 lab=pclk}
C {lab_pin.sym} 1940 230 0 0 {name=l59 lab=b1_a}
C {lab_pin.sym} 1940 200 0 0 {name=l60 lab=vdd}
T {1 fin: clocked, kept next to x} 1945 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2240 200 0 0 {name=b1_p0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2260 170 0 0 {name=l61 lab=b1_b}
C {lab_pin.sym} 2220 200 0 0 {name=l62 lab=c1}
C {lab_pin.sym} 2260 230 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2260 200 0 0 {name=l64 lab=vdd}
T {1 fin: slow counter logic} 2265 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 400 0 0 {name=b1_p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=b1_b}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=c0}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
T {1 fin: slow counter logic} 25 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 320 400 0 0 {name=b1_p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 370 0 0 {name=l69 lab=b1_a}
C {lab_pin.sym} 300 400 0 0 {name=l70 lab=c1b}
C {lab_pin.sym} 340 430 0 0 {name=l71 lab=b1_b}
C {lab_pin.sym} 340 400 0 0 {name=l72 lab=vdd}
T {1 fin: slow counter logic} 345 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 640 400 0 0 {name=b1_p3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 370 0 0 {name=l73 lab=b1_e}
C {lab_pin.sym} 620 400 0 0 {name=l74 lab=c0b}
C {lab_pin.sym} 660 430 0 0 {name=l75 lab=b1_b}
C {lab_pin.sym} 660 400 0 0 {name=l76 lab=vdd}
T {1 fin: slow counter logic} 665 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 960 400 0 0 {name=b1_p4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 370 0 0 {name=l77 lab=b1_a}
C {lab_pin.sym} 940 400 0 0 {name=l78 lab=prog1}
C {lab_pin.sym} 980 430 0 0 {name=l79 lab=b1_e}
C {lab_pin.sym} 980 400 0 0 {name=l80 lab=vdd}
T {1 fin: static input} 985 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1280 400 0 0 {name=b1_n0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 370 0 0 {name=l81 lab=b1_x}
C {lab_pin.sym} 1260 400 0 0 {name=l82 lab=c1}
C {lab_pin.sym} 1300 430 0 0 {name=l83 lab=b1_s}
C {lab_pin.sym} 1300 400 0 0 {name=l84 lab=vss}
T {1 fin: slow counter logic} 1305 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 400 0 0 {name=b1_n1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 370 0 0 {name=l85 lab=b1_s}
C {lab_pin.sym} 1580 400 0 0 {name=l86 lab=c0}
C {lab_pin.sym} 1620 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l88 lab=vss}
T {1 fin: slow counter logic} 1625 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1920 400 0 0 {name=b1_n2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 370 0 0 {name=l89 lab=b1_x}
C {lab_pin.sym} 1900 400 0 0 {name=l90 lab=c1b}
C {lab_pin.sym} 1940 430 0 0 {name=l91 lab=b1_t}
C {lab_pin.sym} 1940 400 0 0 {name=l92 lab=vss}
T {1 fin: slow counter logic} 1945 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2240 400 0 0 {name=b1_n3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2260 370 0 0 {name=l93 lab=b1_t}
C {lab_pin.sym} 2220 400 0 0 {name=l94 lab=c0b}
C {lab_pin.sym} 2260 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2260 400 0 0 {name=l96 lab=vss}
T {1 fin: slow counter logic} 2265 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 600 0 0 {name=b1_n4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=b1_t}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=prog1}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
T {1 fin: static input} 25 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 320 600 0 0 {name=b1_pre model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 570 0 0 {name=l101 lab=b1_y}
C {lab_pin.sym} 300 600 0 0 {name=l102 lab=pclk}
C {lab_pin.sym} 340 630 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 340 600 0 0 {name=l104 lab=vdd}
T {1 fins: precharges y} 345 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 640 600 0 0 {name=b1_evx model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 570 0 0 {name=l105 lab=b1_y}
C {lab_pin.sym} 620 600 0 0 {name=l106 lab=b1_x}
C {lab_pin.sym} 660 630 0 0 {name=l107 lab=b1_m}
C {lab_pin.sym} 660 600 0 0 {name=l108 lab=vss}
T {1 fins: discharges y} 665 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 600 0 0 {name=b1_evc model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 570 0 0 {name=l109 lab=b1_m}
C {lab_pin.sym} 940 600 0 0 {name=l110 lab=pclk}
C {lab_pin.sym} 980 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=l112 lab=vss}
T {1 fins: clocked foot} 985 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1280 600 0 0 {name=b1_up model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 570 0 0 {name=l113 lab=c1b}
C {lab_pin.sym} 1260 600 0 0 {name=l114 lab=b1_y}
C {lab_pin.sym} 1300 630 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1300 600 0 0 {name=l116 lab=vdd}
T {1 fins: output pull-up} 1305 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 600 0 0 {name=b1_dnc model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 570 0 0 {name=l117 lab=c1b}
C {lab_pin.sym} 1580 600 0 0 {name=l118 lab=pclk}
C {lab_pin.sym} 1620 630 0 0 {name=l119 lab=b1_k}
C {lab_pin.sym} 1620 600 0 0 {name=l120 lab=vss}
T {1 fins: clock next to output} 1625 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1920 600 0 0 {name=b1_dny model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 570 0 0 {name=l121 lab=b1_k}
C {lab_pin.sym} 1900 600 0 0 {name=l122 lab=b1_y}
C {lab_pin.sym} 1940 630 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1940 600 0 0 {name=l124 lab=vss}
T {1 fins: output pull-down} 1945 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2240 600 0 0 {name=b1_rst model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2260 570 0 0 {name=l125 lab=c1b}
C {lab_pin.sym} 2220 600 0 0 {name=l126 lab=rs}
C {lab_pin.sym} 2260 630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2260 600 0 0 {name=l128 lab=vss}
T {1 fin: holds c1 high in reset} 2265 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 800 0 0 {name=c0p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=c0}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=c0b}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vdd}
T {1 fin: light logic load} 25 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 800 0 0 {name=c0n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 770 0 0 {name=l133 lab=c0}
C {lab_pin.sym} 300 800 0 0 {name=l134 lab=c0b}
C {lab_pin.sym} 340 830 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 340 800 0 0 {name=l136 lab=vss}
T {1 fin: light logic load} 345 840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 640 800 0 0 {name=c1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 770 0 0 {name=l137 lab=c1}
C {lab_pin.sym} 620 800 0 0 {name=l138 lab=c1b}
C {lab_pin.sym} 660 830 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 660 800 0 0 {name=l140 lab=vdd}
T {1 fin: light logic load} 665 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 800 0 0 {name=c1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 770 0 0 {name=l141 lab=c1}
C {lab_pin.sym} 940 800 0 0 {name=l142 lab=c1b}
C {lab_pin.sym} 980 830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l144 lab=vss}
T {1 fin: light logic load} 985 840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1280 800 0 0 {name=s0p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 770 0 0 {name=l145 lab=s0b}
C {lab_pin.sym} 1260 800 0 0 {name=l146 lab=swallow0}
C {lab_pin.sym} 1300 830 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1300 800 0 0 {name=l148 lab=vdd}
T {1 fin: static level} 1305 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 800 0 0 {name=s0n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 770 0 0 {name=l149 lab=s0b}
C {lab_pin.sym} 1580 800 0 0 {name=l150 lab=swallow0}
C {lab_pin.sym} 1620 830 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l152 lab=vss}
T {1 fin: static level} 1625 840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1920 800 0 0 {name=s1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 770 0 0 {name=l153 lab=s1b}
C {lab_pin.sym} 1900 800 0 0 {name=l154 lab=swallow1}
C {lab_pin.sym} 1940 830 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1940 800 0 0 {name=l156 lab=vdd}
T {1 fin: static level} 1945 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2240 800 0 0 {name=s1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2260 770 0 0 {name=l157 lab=s1b}
C {lab_pin.sym} 2220 800 0 0 {name=l158 lab=swallow1}
C {lab_pin.sym} 2260 830 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2260 800 0 0 {name=l160 lab=vss}
T {1 fin: static level} 2265 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1000 0 0 {name=mc_n0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=mc}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=c1b}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=mc_k0}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=vss}
T {1 fin: mode settles in two cycles} 25 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 1000 0 0 {name=mc_n1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 970 0 0 {name=l165 lab=mc_k0}
C {lab_pin.sym} 300 1000 0 0 {name=l166 lab=c0b}
C {lab_pin.sym} 340 1030 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 340 1000 0 0 {name=l168 lab=vss}
T {1 fin: mode settles in two cycles} 345 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 640 1000 0 0 {name=mc_n2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 970 0 0 {name=l169 lab=mc}
C {lab_pin.sym} 620 1000 0 0 {name=l170 lab=c1}
C {lab_pin.sym} 660 1030 0 0 {name=l171 lab=mc_k1}
C {lab_pin.sym} 660 1000 0 0 {name=l172 lab=vss}
T {1 fin: mode settles in two cycles} 665 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 1000 0 0 {name=mc_n3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 970 0 0 {name=l173 lab=mc_k1}
C {lab_pin.sym} 940 1000 0 0 {name=l174 lab=s1b}
C {lab_pin.sym} 980 1030 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 980 1000 0 0 {name=l176 lab=vss}
T {1 fin: mode settles in two cycles} 985 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1280 1000 0 0 {name=mc_n4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 970 0 0 {name=l177 lab=mc}
C {lab_pin.sym} 1260 1000 0 0 {name=l178 lab=c0}
C {lab_pin.sym} 1300 1030 0 0 {name=l179 lab=mc_k2}
C {lab_pin.sym} 1300 1000 0 0 {name=l180 lab=vss}
T {1 fin: mode settles in two cycles} 1305 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 1000 0 0 {name=mc_n5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 970 0 0 {name=l181 lab=mc_k2}
C {lab_pin.sym} 1580 1000 0 0 {name=l182 lab=s0b}
C {lab_pin.sym} 1620 1030 0 0 {name=l183 lab=mc_k3}
C {lab_pin.sym} 1620 1000 0 0 {name=l184 lab=vss}
T {1 fin: mode settles in two cycles} 1625 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1920 1000 0 0 {name=mc_n6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 970 0 0 {name=l185 lab=mc_k3}
C {lab_pin.sym} 1900 1000 0 0 {name=l186 lab=s1b}
C {lab_pin.sym} 1940 1030 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1940 1000 0 0 {name=l188 lab=vss}
T {1 fin: mode settles in two cycles} 1945 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2240 1000 0 0 {name=mc_n7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2260 970 0 0 {name=l189 lab=mc_k3}
C {lab_pin.sym} 2220 1000 0 0 {name=l190 lab=c1}
C {lab_pin.sym} 2260 1030 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2260 1000 0 0 {name=l192 lab=vss}
T {1 fin: mode settles in two cycles} 2265 1040 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1200 0 0 {name=mc_p0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=mc_u0}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=c1b}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=vdd}
T {1 fin: mode settles in two cycles} 25 1240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 320 1200 0 0 {name=mc_p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 1170 0 0 {name=l197 lab=mc_u0}
C {lab_pin.sym} 300 1200 0 0 {name=l198 lab=c0b}
C {lab_pin.sym} 340 1230 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 340 1200 0 0 {name=l200 lab=vdd}
T {1 fin: mode settles in two cycles} 345 1240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 640 1200 0 0 {name=mc_p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 1170 0 0 {name=l201 lab=mc_u1}
C {lab_pin.sym} 620 1200 0 0 {name=l202 lab=c1}
C {lab_pin.sym} 660 1230 0 0 {name=l203 lab=mc_u0}
C {lab_pin.sym} 660 1200 0 0 {name=l204 lab=vdd}
T {1 fin: mode settles in two cycles} 665 1240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 960 1200 0 0 {name=mc_p3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 1170 0 0 {name=l205 lab=mc_u1}
C {lab_pin.sym} 940 1200 0 0 {name=l206 lab=s1b}
C {lab_pin.sym} 980 1230 0 0 {name=l207 lab=mc_u0}
C {lab_pin.sym} 980 1200 0 0 {name=l208 lab=vdd}
T {1 fin: mode settles in two cycles} 985 1240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1280 1200 0 0 {name=mc_p4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 1170 0 0 {name=l209 lab=mc}
C {lab_pin.sym} 1260 1200 0 0 {name=l210 lab=c0}
C {lab_pin.sym} 1300 1230 0 0 {name=l211 lab=mc_u1}
C {lab_pin.sym} 1300 1200 0 0 {name=l212 lab=vdd}
T {1 fin: mode settles in two cycles} 1305 1240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 1200 0 0 {name=mc_p5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 1170 0 0 {name=l213 lab=mc}
C {lab_pin.sym} 1580 1200 0 0 {name=l214 lab=s0b}
C {lab_pin.sym} 1620 1230 0 0 {name=l215 lab=mc_u1}
C {lab_pin.sym} 1620 1200 0 0 {name=l216 lab=vdd}
T {1 fin: mode settles in two cycles} 1625 1240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1920 1200 0 0 {name=mc_p6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 1170 0 0 {name=l217 lab=mc_u2}
C {lab_pin.sym} 1900 1200 0 0 {name=l218 lab=s1b}
C {lab_pin.sym} 1940 1230 0 0 {name=l219 lab=mc_u1}
C {lab_pin.sym} 1940 1200 0 0 {name=l220 lab=vdd}
T {1 fin: mode settles in two cycles} 1945 1240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2240 1200 0 0 {name=mc_p7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2260 1170 0 0 {name=l221 lab=mc}
C {lab_pin.sym} 2220 1200 0 0 {name=l222 lab=c1}
C {lab_pin.sym} 2260 1230 0 0 {name=l223 lab=mc_u2}
C {lab_pin.sym} 2260 1200 0 0 {name=l224 lab=vdd}
T {1 fin: mode settles in two cycles} 2265 1240 0 0 0.15 0.15 {}
T {wire load on every local net} 0 1520 0 0 0.15 0.15 {}
C {asap7/cap.sym} 0 1600 0 0 {name=Cw_b0_x value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1570 0 0 {name=l225 lab=b0_x}
C {lab_pin.sym} 0 1630 0 0 {name=l226 lab=vss}
C {asap7/cap.sym} 320 1600 0 0 {name=Cw_b0_a value="\{cwire*cscale\}"}
C {lab_pin.sym} 320 1570 0 0 {name=l227 lab=b0_a}
C {lab_pin.sym} 320 1630 0 0 {name=l228 lab=vss}
C {asap7/cap.sym} 640 1600 0 0 {name=Cw_b0_b value="\{cwire*cscale\}"}
C {lab_pin.sym} 640 1570 0 0 {name=l229 lab=b0_b}
C {lab_pin.sym} 640 1630 0 0 {name=l230 lab=vss}
C {asap7/cap.sym} 960 1600 0 0 {name=Cw_c0b value="\{cwire*cscale\}"}
C {lab_pin.sym} 960 1570 0 0 {name=l231 lab=c0b}
C {lab_pin.sym} 960 1630 0 0 {name=l232 lab=vss}
C {asap7/cap.sym} 1280 1600 0 0 {name=Cw_c1b value="\{cwire*cscale\}"}
C {lab_pin.sym} 1280 1570 0 0 {name=l233 lab=c1b}
C {lab_pin.sym} 1280 1630 0 0 {name=l234 lab=vss}
C {asap7/cap.sym} 1600 1600 0 0 {name=Cw_b0_s value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 1570 0 0 {name=l235 lab=b0_s}
C {lab_pin.sym} 1600 1630 0 0 {name=l236 lab=vss}
C {asap7/cap.sym} 1920 1600 0 0 {name=Cw_b0_y value="\{cwire*cscale\}"}
C {lab_pin.sym} 1920 1570 0 0 {name=l237 lab=b0_y}
C {lab_pin.sym} 1920 1630 0 0 {name=l238 lab=vss}
C {asap7/cap.sym} 2240 1600 0 0 {name=Cw_b0_m value="\{cwire*cscale\}"}
C {lab_pin.sym} 2240 1570 0 0 {name=l239 lab=b0_m}
C {lab_pin.sym} 2240 1630 0 0 {name=l240 lab=vss}
C {asap7/cap.sym} 0 1800 0 0 {name=Cw_b0_k value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1770 0 0 {name=l241 lab=b0_k}
C {lab_pin.sym} 0 1830 0 0 {name=l242 lab=vss}
C {asap7/cap.sym} 320 1800 0 0 {name=Cw_b1_x value="\{cwire*cscale\}"}
C {lab_pin.sym} 320 1770 0 0 {name=l243 lab=b1_x}
C {lab_pin.sym} 320 1830 0 0 {name=l244 lab=vss}
C {asap7/cap.sym} 640 1800 0 0 {name=Cw_b1_a value="\{cwire*cscale\}"}
C {lab_pin.sym} 640 1770 0 0 {name=l245 lab=b1_a}
C {lab_pin.sym} 640 1830 0 0 {name=l246 lab=vss}
C {asap7/cap.sym} 960 1800 0 0 {name=Cw_b1_b value="\{cwire*cscale\}"}
C {lab_pin.sym} 960 1770 0 0 {name=l247 lab=b1_b}
C {lab_pin.sym} 960 1830 0 0 {name=l248 lab=vss}
C {asap7/cap.sym} 1280 1800 0 0 {name=Cw_c1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1280 1770 0 0 {name=l249 lab=c1}
C {lab_pin.sym} 1280 1830 0 0 {name=l250 lab=vss}
C {asap7/cap.sym} 1600 1800 0 0 {name=Cw_c0 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 1770 0 0 {name=l251 lab=c0}
C {lab_pin.sym} 1600 1830 0 0 {name=l252 lab=vss}
C {asap7/cap.sym} 1920 1800 0 0 {name=Cw_b1_e value="\{cwire*cscale\}"}
C {lab_pin.sym} 1920 1770 0 0 {name=l253 lab=b1_e}
C {lab_pin.sym} 1920 1830 0 0 {name=l254 lab=vss}
C {asap7/cap.sym} 2240 1800 0 0 {name=Cw_b1_s value="\{cwire*cscale\}"}
C {lab_pin.sym} 2240 1770 0 0 {name=l255 lab=b1_s}
C {lab_pin.sym} 2240 1830 0 0 {name=l256 lab=vss}
C {asap7/cap.sym} 0 2000 0 0 {name=Cw_b1_t value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1970 0 0 {name=l257 lab=b1_t}
C {lab_pin.sym} 0 2030 0 0 {name=l258 lab=vss}
C {asap7/cap.sym} 320 2000 0 0 {name=Cw_b1_y value="\{cwire*cscale\}"}
C {lab_pin.sym} 320 1970 0 0 {name=l259 lab=b1_y}
C {lab_pin.sym} 320 2030 0 0 {name=l260 lab=vss}
C {asap7/cap.sym} 640 2000 0 0 {name=Cw_b1_m value="\{cwire*cscale\}"}
C {lab_pin.sym} 640 1970 0 0 {name=l261 lab=b1_m}
C {lab_pin.sym} 640 2030 0 0 {name=l262 lab=vss}
C {asap7/cap.sym} 960 2000 0 0 {name=Cw_b1_k value="\{cwire*cscale\}"}
C {lab_pin.sym} 960 1970 0 0 {name=l263 lab=b1_k}
C {lab_pin.sym} 960 2030 0 0 {name=l264 lab=vss}
C {asap7/cap.sym} 1280 2000 0 0 {name=Cw_s0b value="\{cwire*cscale\}"}
C {lab_pin.sym} 1280 1970 0 0 {name=l265 lab=s0b}
C {lab_pin.sym} 1280 2030 0 0 {name=l266 lab=vss}
C {asap7/cap.sym} 1600 2000 0 0 {name=Cw_s1b value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 1970 0 0 {name=l267 lab=s1b}
C {lab_pin.sym} 1600 2030 0 0 {name=l268 lab=vss}
C {asap7/cap.sym} 1920 2000 0 0 {name=Cw_mc value="\{cwire*cscale\}"}
C {lab_pin.sym} 1920 1970 0 0 {name=l269 lab=mc}
C {lab_pin.sym} 1920 2030 0 0 {name=l270 lab=vss}
C {asap7/cap.sym} 2240 2000 0 0 {name=Cw_mc_k0 value="\{cwire*cscale\}"}
C {lab_pin.sym} 2240 1970 0 0 {name=l271 lab=mc_k0}
C {lab_pin.sym} 2240 2030 0 0 {name=l272 lab=vss}
C {asap7/cap.sym} 0 2200 0 0 {name=Cw_mc_k1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 2170 0 0 {name=l273 lab=mc_k1}
C {lab_pin.sym} 0 2230 0 0 {name=l274 lab=vss}
C {asap7/cap.sym} 320 2200 0 0 {name=Cw_mc_k2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 320 2170 0 0 {name=l275 lab=mc_k2}
C {lab_pin.sym} 320 2230 0 0 {name=l276 lab=vss}
C {asap7/cap.sym} 640 2200 0 0 {name=Cw_mc_k3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 640 2170 0 0 {name=l277 lab=mc_k3}
C {lab_pin.sym} 640 2230 0 0 {name=l278 lab=vss}
C {asap7/cap.sym} 960 2200 0 0 {name=Cw_mc_u0 value="\{cwire*cscale\}"}
C {lab_pin.sym} 960 2170 0 0 {name=l279 lab=mc_u0}
C {lab_pin.sym} 960 2230 0 0 {name=l280 lab=vss}
C {asap7/cap.sym} 1280 2200 0 0 {name=Cw_mc_u1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1280 2170 0 0 {name=l281 lab=mc_u1}
C {lab_pin.sym} 1280 2230 0 0 {name=l282 lab=vss}
C {asap7/cap.sym} 1600 2200 0 0 {name=Cw_mc_u2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 2170 0 0 {name=l283 lab=mc_u2}
C {lab_pin.sym} 1600 2230 0 0 {name=l284 lab=vss}
