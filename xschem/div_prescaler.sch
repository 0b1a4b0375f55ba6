v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=rst}
C {ipin.sym} -400 80 0 0 {name=p3 lab=mc}
C {opin.sym} -400 120 0 0 {name=p4 lab=clki}
C {opin.sym} -400 160 0 0 {name=p5 lab=rs}
C {opin.sym} -400 200 0 0 {name=p6 lab=rsb}
C {opin.sym} -400 240 0 0 {name=p7 lab=q1b}
C {opin.sym} -400 280 0 0 {name=p8 lab=pclk}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=inp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: load matched on all phases} 25 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 0 0 0 {name=inn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {2 fins: load matched on all phases} 345 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 640 0 0 0 {name=bufp model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=clki}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {6 fins: drives 20 clock gates} 665 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 0 0 0 {name=bufn model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=clki}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {6 fins: drives 20 clock gates} 985 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1280 0 0 0 {name=sy_ck model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=sy_x}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=clki}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=sy_a}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
T {2 fins: clocked, kept next to x} 1305 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 0 0 0 {name=sy_in model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=sy_a}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=rst}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
T {2 fins: samples rst} 1625 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1920 0 0 0 {name=sy_ip model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=sy_x}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=rst}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
T {1 fin: samples rst} 1945 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2240 0 0 0 {name=sy_pre model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=sy_y}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=clki}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vdd}
T {2 fins: precharges y} 2265 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 200 0 0 {name=sy_evx model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=sy_y}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=sy_x}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=sy_m}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {2 fins: discharges y} 25 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 200 0 0 {name=sy_evc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 170 0 0 {name=l37 lab=sy_m}
C {lab_pin.sym} 300 200 0 0 {name=l38 lab=clki}
C {lab_pin.sym} 340 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l40 lab=vss}
T {2 fins: clocked foot} 345 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 640 200 0 0 {name=sy_up model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 170 0 0 {name=l41 lab=rsb}
C {lab_pin.sym} 620 200 0 0 {name=l42 lab=sy_y}
C {lab_pin.sym} 660 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 660 200 0 0 {name=l44 lab=vdd}
T {2 fins: output pull-up} 665 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 200 0 0 {name=sy_dnc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 170 0 0 {name=l45 lab=rsb}
C {lab_pin.sym} 940 200 0 0 {name=l46 lab=clki}
C {lab_pin.sym} 980 230 0 0 {name=l47 lab=sy_k}
C {lab_pin.sym} 980 200 0 0 {name=l48 lab=vss}
T {2 fins: clock next to output} 985 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1280 200 0 0 {name=sy_dny model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 170 0 0 {name=l49 lab=sy_k}
C {lab_pin.sym} 1260 200 0 0 {name=l50 lab=sy_y}
C {lab_pin.sym} 1300 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l52 lab=vss}
T {2 fins: output pull-down} 1305 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 200 0 0 {name=rsp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 170 0 0 {name=l53 lab=rs}
C {lab_pin.sym} 1580 200 0 0 {name=l54 lab=rsb}
C {lab_pin.sym} 1620 230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1620 200 0 0 {name=l56 lab=vdd}
T {2 fins: counter reset gates} 1625 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1920 200 0 0 {name=rsn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1940 170 0 0 {name=l57 lab=rs}
C {lab_pin.sym} 1900 200 0 0 {name=l58 lab=rsb}
C {lab_pin.sym} 1940 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1940 200 0 0 {name=l60 lab=vss}
T {2 fins: counter reset gates} 1945 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2240 200 0 0 {name=f1_ck model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2260 170 0 0 {name=l61 lab=f1_x}
C {lab_pin.sym} 2220 200 0 0 {name=l62 lab=clki}
C {lab_pin.sym} 2260 230 0 0 {name=l63 lab=f1_a}
C {lab_pin.sym} 2260 200 0 0 {name=l64 lab=vdd}
T {3 fins: clocked, kept next to x} 2265 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 400 0 0 {name=f1_p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=f1_a}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=q2b}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
T {2 fins: loop path at 5 ghz} 25 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 320 400 0 0 {name=f1_p3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 370 0 0 {name=l69 lab=f1_a}
C {lab_pin.sym} 300 400 0 0 {name=l70 lab=q3b}
C {lab_pin.sym} 340 430 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 340 400 0 0 {name=l72 lab=vdd}
T {2 fins: loop path at 5 ghz} 345 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 640 400 0 0 {name=f1_pr model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 370 0 0 {name=l73 lab=f1_a}
C {lab_pin.sym} 620 400 0 0 {name=l74 lab=rsb}
C {lab_pin.sym} 660 430 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 660 400 0 0 {name=l76 lab=vdd}
T {1 fin: reset only} 665 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 400 0 0 {name=f1_n2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 980 370 0 0 {name=l77 lab=f1_x}
C {lab_pin.sym} 940 400 0 0 {name=l78 lab=q2b}
C {lab_pin.sym} 980 430 0 0 {name=l79 lab=f1_s1}
C {lab_pin.sym} 980 400 0 0 {name=l80 lab=vss}
T {3 fins: three-high stack} 985 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1280 400 0 0 {name=f1_n3 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1300 370 0 0 {name=l81 lab=f1_s1}
C {lab_pin.sym} 1260 400 0 0 {name=l82 lab=q3b}
C {lab_pin.sym} 1300 430 0 0 {name=l83 lab=f1_s2}
C {lab_pin.sym} 1300 400 0 0 {name=l84 lab=vss}
T {3 fins: three-high stack} 1305 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 400 0 0 {name=f1_nr model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 370 0 0 {name=l85 lab=f1_s2}
C {lab_pin.sym} 1580 400 0 0 {name=l86 lab=rsb}
C {lab_pin.sym} 1620 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l88 lab=vss}
T {3 fins: three-high stack} 1625 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1920 400 0 0 {name=f1_pre model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1940 370 0 0 {name=l89 lab=f1_y}
C {lab_pin.sym} 1900 400 0 0 {name=l90 lab=clki}
C {lab_pin.sym} 1940 430 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1940 400 0 0 {name=l92 lab=vdd}
T {2 fins: precharges y} 1945 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2240 400 0 0 {name=f1_evx model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2260 370 0 0 {name=l93 lab=f1_y}
C {lab_pin.sym} 2220 400 0 0 {name=l94 lab=f1_x}
C {lab_pin.sym} 2260 430 0 0 {name=l95 lab=f1_m}
C {lab_pin.sym} 2260 400 0 0 {name=l96 lab=vss}
T {2 fins: discharges y} 2265 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 600 0 0 {name=f1_evc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=f1_m}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=clki}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
T {2 fins: clocked foot} 25 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 320 600 0 0 {name=f1_up model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 570 0 0 {name=l101 lab=q1b}
C {lab_pin.sym} 300 600 0 0 {name=l102 lab=f1_y}
C {lab_pin.sym} 340 630 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 340 600 0 0 {name=l104 lab=vdd}
T {2 fins: output pull-up} 345 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 640 600 0 0 {name=f1_dnc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 570 0 0 {name=l105 lab=q1b}
C {lab_pin.sym} 620 600 0 0 {name=l106 lab=clki}
C {lab_pin.sym} 660 630 0 0 {name=l107 lab=f1_k}
C {lab_pin.sym} 660 600 0 0 {name=l108 lab=vss}
T {2 fins: clock next to output} 665 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 600 0 0 {name=f1_dny model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 570 0 0 {name=l109 lab=f1_k}
C {lab_pin.sym} 940 600 0 0 {name=l110 lab=f1_y}
C {lab_pin.sym} 980 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=l112 lab=vss}
T {2 fins: output pull-down} 985 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1280 600 0 0 {name=f2_ck model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 570 0 0 {name=l113 lab=f2_x}
C {lab_pin.sym} 1260 600 0 0 {name=l114 lab=clki}
C {lab_pin.sym} 1300 630 0 0 {name=l115 lab=f2_a}
C {lab_pin.sym} 1300 600 0 0 {name=l116 lab=vdd}
T {2 fins: clocked, kept next to x} 1305 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 600 0 0 {name=f2_in model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 570 0 0 {name=l117 lab=f2_a}
C {lab_pin.sym} 1580 600 0 0 {name=l118 lab=q1b}
C {lab_pin.sym} 1620 630 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1620 600 0 0 {name=l120 lab=vdd}
T {2 fins: loop path at 5 ghz} 1625 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1920 600 0 0 {name=f2_ip model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1940 570 0 0 {name=l121 lab=f2_x}
C {lab_pin.sym} 1900 600 0 0 {name=l122 lab=q1b}
C {lab_pin.sym} 1940 630 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1940 600 0 0 {name=l124 lab=vss}
T {2 fins: loop path at 5 ghz} 1945 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2240 600 0 0 {name=f2_pre model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2260 570 0 0 {name=l125 lab=f2_y}
C {lab_pin.sym} 2220 600 0 0 {name=l126 lab=clki}
C {lab_pin.sym} 2260 630 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2260 600 0 0 {name=l128 lab=vdd}
T {2 fins: precharges y} 2265 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 800 0 0 {name=f2_evx model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=f2_y}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=f2_x}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=f2_m}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vss}
T {2 fins: discharges y} 25 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 800 0 0 {name=f2_evc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 770 0 0 {name=l133 lab=f2_m}
C {lab_pin.sym} 300 800 0 0 {name=l134 lab=clki}
C {lab_pin.sym} 340 830 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 340 800 0 0 {name=l136 lab=vss}
T {2 fins: clocked foot} 345 840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 640 800 0 0 {name=f2_up model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 660 770 0 0 {name=l137 lab=q2}
C {lab_pin.sym} 620 800 0 0 {name=l138 lab=f2_y}
C {lab_pin.sym} 660 830 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 660 800 0 0 {name=l140 lab=vdd}
T {3 fins: drives q2b, ff3, pclk} 665 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 800 0 0 {name=f2_dnc model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 980 770 0 0 {name=l141 lab=q2}
C {lab_pin.sym} 940 800 0 0 {name=l142 lab=clki}
C {lab_pin.sym} 980 830 0 0 {name=l143 lab=f2_k}
C {lab_pin.sym} 980 800 0 0 {name=l144 lab=vss}
T {3 fins: clock next to output} 985 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1280 800 0 0 {name=f2_dny model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1300 770 0 0 {name=l145 lab=f2_k}
C {lab_pin.sym} 1260 800 0 0 {name=l146 lab=f2_y}
C {lab_pin.sym} 1300 830 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1300 800 0 0 {name=l148 lab=vss}
T {3 fins: output pull-down} 1305 840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 800 0 0 {name=f3_ck model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 770 0 0 {name=l149 lab=f3_x}
C {lab_pin.sym} 1580 800 0 0 {name=l150 lab=clki}
C {lab_pin.sym} 1620 830 0 0 {name=l151 lab=f3_a}
C {lab_pin.sym} 1620 800 0 0 {name=l152 lab=vdd}
T {2 fins: clocked, kept next to x} 1625 840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1920 800 0 0 {name=f3_pq model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1940 770 0 0 {name=l153 lab=f3_a}
C {lab_pin.sym} 1900 800 0 0 {name=l154 lab=q2}
C {lab_pin.sym} 1940 830 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1940 800 0 0 {name=l156 lab=vdd}
T {2 fins: loop path at 5 ghz} 1945 840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2240 800 0 0 {name=f3_pm model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2260 770 0 0 {name=l157 lab=f3_a}
C {lab_pin.sym} 2220 800 0 0 {name=l158 lab=mc}
C {lab_pin.sym} 2260 830 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2260 800 0 0 {name=l160 lab=vdd}
T {1 fin: mode input is slow} 2265 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1000 0 0 {name=f3_nq model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=f3_x}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=q2}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=f3_s}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=vss}
T {2 fins: two-high stack} 25 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 1000 0 0 {name=f3_nm model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 970 0 0 {name=l165 lab=f3_s}
C {lab_pin.sym} 300 1000 0 0 {name=l166 lab=mc}
C {lab_pin.sym} 340 1030 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 340 1000 0 0 {name=l168 lab=vss}
T {2 fins: two-high stack} 345 1040 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 640 1000 0 0 {name=f3_pre model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 970 0 0 {name=l169 lab=f3_y}
C {lab_pin.sym} 620 1000 0 0 {name=l170 lab=clki}
C {lab_pin.sym} 660 1030 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 660 1000 0 0 {name=l172 lab=vdd}
T {2 fins: precharges y} 665 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 1000 0 0 {name=f3_evx model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 970 0 0 {name=l173 lab=f3_y}
C {lab_pin.sym} 940 1000 0 0 {name=l174 lab=f3_x}
C {lab_pin.sym} 980 1030 0 0 {name=l175 lab=f3_m}
C {lab_pin.sym} 980 1000 0 0 {name=l176 lab=vss}
T {2 fins: discharges y} 985 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1280 1000 0 0 {name=f3_evc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 970 0 0 {name=l177 lab=f3_m}
C {lab_pin.sym} 1260 1000 0 0 {name=l178 lab=clki}
C {lab_pin.sym} 1300 1030 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1300 1000 0 0 {name=l180 lab=vss}
T {2 fins: clocked foot} 1305 1040 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 1000 0 0 {name=f3_up model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 970 0 0 {name=l181 lab=q3b}
C {lab_pin.sym} 1580 1000 0 0 {name=l182 lab=f3_y}
C {lab_pin.sym} 1620 1030 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1620 1000 0 0 {name=l184 lab=vdd}
T {2 fins: output pull-up} 1625 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1920 1000 0 0 {name=f3_dnc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1940 970 0 0 {name=l185 lab=q3b}
C {lab_pin.sym} 1900 1000 0 0 {name=l186 lab=clki}
C {lab_pin.sym} 1940 1030 0 0 {name=l187 lab=f3_k}
C {lab_pin.sym} 1940 1000 0 0 {name=l188 lab=vss}
T {2 fins: clock next to output} 1945 1040 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2240 1000 0 0 {name=f3_dny model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2260 970 0 0 {name=l189 lab=f3_k}
C {lab_pin.sym} 2220 1000 0 0 {name=l190 lab=f3_y}
C {lab_pin.sym} 2260 1030 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2260 1000 0 0 {name=l192 lab=vss}
T {2 fins: output pull-down} 2265 1040 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1200 0 0 {name=q2bp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=q2b}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=q2}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=vdd}
T {2 fins: ff1 input and pclk} 25 1240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 1200 0 0 {name=q2bn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 1170 0 0 {name=l197 lab=q2b}
C {lab_pin.sym} 300 1200 0 0 {name=l198 lab=q2}
C {lab_pin.sym} 340 1230 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 340 1200 0 0 {name=l200 lab=vss}
T {2 fins: ff1 input and pclk} 345 1240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 640 1200 0 0 {name=pckp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 1170 0 0 {name=l201 lab=pclk}
C {lab_pin.sym} 620 1200 0 0 {name=l202 lab=q2b}
C {lab_pin.sym} 660 1230 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 660 1200 0 0 {name=l204 lab=vdd}
T {2 fins: clocks two counter flops} 665 1240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 1200 0 0 {name=pckn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 1170 0 0 {name=l205 lab=pclk}
C {lab_pin.sym} 940 1200 0 0 {name=l206 lab=q2b}
C {lab_pin.sym} 980 1230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 980 1200 0 0 {name=l208 lab=vss}
T {2 fins: clocks two counter flops} 985 1240 0 0 0.15 0.15 {}
T {wire load on every local net} 0 1520 0 0 0.15 0.15 {}
C {asap7/cap.sym} 0 1600 0 0 {name=Cw_clkb value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1570 0 0 {name=l209 lab=clkb}
C {lab_pin.sym} 0 1630 0 0 {name=l210 lab=vss}
C {asap7/cap.sym} 320 1600 0 0 {name=Cw_clki value="\{cwire*cscale\}"}
C {lab_pin.sym} 320 1570 0 0 {name=l211 lab=clki}
C {lab_pin.sym} 320 1630 0 0 {name=l212 lab=vss}
C {asap7/cap.sym} 640 1600 0 0 {name=Cw_sy_x value="\{cwire*cscale\}"}
C {lab_pin.sym} 640 1570 0 0 {name=l213 lab=sy_x}
C {lab_pin.sym} 640 1630 0 0 {name=l214 lab=vss}
C {asap7/cap.sym} 960 1600 0 0 {name=Cw_sy_a value="\{cwire*cscale\}"}
C {lab_pin.sym} 960 1570 0 0 {name=l215 lab=sy_a}
C {lab_pin.sym} 960 1630 0 0 {name=l216 lab=vss}
C {asap7/cap.sym} 1280 1600 0 0 {name=Cw_sy_y value="\{cwire*cscale\}"}
C {lab_pin.sym} 1280 1570 0 0 {name=l217 lab=sy_y}
C {lab_pin.sym} 1280 1630 0 0 {name=l218 lab=vss}
C {asap7/cap.sym} 1600 1600 0 0 {name=Cw_sy_m value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 1570 0 0 {name=l219 lab=sy_m}
C {lab_pin.sym} 1600 1630 0 0 {name=l220 lab=vss}
C {asap7/cap.sym} 1920 1600 0 0 {name=Cw_rsb value="\{cwire*cscale\}"}
C {lab_pin.sym} 1920 1570 0 0 {name=l221 lab=rsb}
C {lab_pin.sym} 1920 1630 0 0 {name=l222 lab=vss}
C {asap7/cap.sym} 2240 1600 0 0 {name=Cw_sy_k value="\{cwire*cscale\}"}
C {lab_pin.sym} 2240 1570 0 0 {name=l223 lab=sy_k}
C {lab_pin.sym} 2240 1630 0 0 {name=l224 lab=vss}
C {asap7/cap.sym} 0 1800 0 0 {name=Cw_rs value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1770 0 0 {name=l225 lab=rs}
C {lab_pin.sym} 0 1830 0 0 {name=l226 lab=vss}
C {asap7/cap.sym} 320 1800 0 0 {name=Cw_f1_x value="\{cwire*cscale\}"}
C {lab_pin.sym} 320 1770 0 0 {name=l227 lab=f1_x}
C {lab_pin.sym} 320 1830 0 0 {name=l228 lab=vss}
C {asap7/cap.sym} 640 1800 0 0 {name=Cw_f1_a value="\{cwire*cscale\}"}
C {lab_pin.sym} 640 1770 0 0 {name=l229 lab=f1_a}
C {lab_pin.sym} 640 1830 0 0 {name=l230 lab=vss}
C {asap7/cap.sym} 960 1800 0 0 {name=Cw_q2b value="\{cwire*cscale\}"}
C {lab_pin.sym} 960 1770 0 0 {name=l231 lab=q2b}
C {lab_pin.sym} 960 1830 0 0 {name=l232 lab=vss}
C {asap7/cap.sym} 1280 1800 0 0 {name=Cw_q3b value="\{cwire*cscale\}"}
C {lab_pin.sym} 1280 1770 0 0 {name=l233 lab=q3b}
C {lab_pin.sym} 1280 1830 0 0 {name=l234 lab=vss}
C {asap7/cap.sym} 1600 1800 0 0 {name=Cw_f1_s1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 1770 0 0 {name=l235 lab=f1_s1}
C {lab_pin.sym} 1600 1830 0 0 {name=l236 lab=vss}
C {asap7/cap.sym} 1920 1800 0 0 {name=Cw_f1_s2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1920 1770 0 0 {name=l237 lab=f1_s2}
C {lab_pin.sym} 1920 1830 0 0 {name=l238 lab=vss}
C {asap7/cap.sym} 2240 1800 0 0 {name=Cw_f1_y value="\{cwire*cscale\}"}
C {lab_pin.sym} 2240 1770 0 0 {name=l239 lab=f1_y}
C {lab_pin.sym} 2240 1830 0 0 {name=l240 lab=vss}
C {asap7/cap.sym} 0 2000 0 0 {name=Cw_f1_m value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1970 0 0 {name=l241 lab=f1_m}
C {lab_pin.sym} 0 2030 0 0 {name=l242 lab=vss}
C {asap7/cap.sym} 320 2000 0 0 {name=Cw_q1b value="\{cwire*cscale\}"}
C {lab_pin.sym} 320 1970 0 0 {name=l243 lab=q1b}
C {lab_pin.sym} 320 2030 0 0 {name=l244 lab=vss}
C {asap7/cap.sym} 640 2000 0 0 {name=Cw_f1_k value="\{cwire*cscale\}"}
C {lab_pin.sym} 640 1970 0 0 {name=l245 lab=f1_k}
C {lab_pin.sym} 640 2030 0 0 {name=l246 lab=vss}
C {asap7/cap.sym} 960 2000 0 0 {name=Cw_f2_x value="\{cwire*cscale\}"}
C {lab_pin.sym} 960 1970 0 0 {name=l247 lab=f2_x}
C {lab_pin.sym} 960 2030 0 0 {name=l248 lab=vss}
C {asap7/cap.sym} 1280 2000 0 0 {name=Cw_f2_a value="\{cwire*cscale\}"}
C {lab_pin.sym} 1280 1970 0 0 {name=l249 lab=f2_a}
C {lab_pin.sym} 1280 2030 0 0 {name=l250 lab=vss}
C {asap7/cap.sym} 1600 2000 0 0 {name=Cw_f2_y value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 1970 0 0 {name=l251 lab=f2_y}
C {lab_pin.sym} 1600 2030 0 0 {name=l252 lab=vss}
C {asap7/cap.sym} 1920 2000 0 0 {name=Cw_f2_m value="\{cwire*cscale\}"}
C {lab_pin.sym} 1920 1970 0 0 {name=l253 lab=f2_m}
C {lab_pin.sym} 1920 2030 0 0 {name=l254 lab=vss}
C {asap7/cap.sym} 2240 2000 0 0 {name=Cw_q2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 2240 1970 0 0 {name=l255 lab=q2}
C {lab_pin.sym} 2240 2030 0 0 {name=l256 lab=vss}
C {asap7/cap.sym} 0 2200 0 0 {name=Cw_f2_k value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 2170 0 0 {name=l257 lab=f2_k}
C {lab_pin.sym} 0 2230 0 0 {name=l258 lab=vss}
C {asap7/cap.sym} 320 2200 0 0 {name=Cw_f3_x value="\{cwire*cscale\}"}
C {lab_pin.sym} 320 2170 0 0 {name=l259 lab=f3_x}
C {lab_pin.sym} 320 2230 0 0 {name=l260 lab=vss}
C {asap7/cap.sym} 640 2200 0 0 {name=Cw_f3_a value="\{cwire*cscale\}"}
C {lab_pin.sym} 640 2170 0 0 {name=l261 lab=f3_a}
C {lab_pin.sym} 640 2230 0 0 {name=l262 lab=vss}
C {asap7/cap.sym} 960 2200 0 0 {name=Cw_f3_s value="\{cwire*cscale\}"}
C {lab_pin.sym} 960 2170 0 0 {name=l263 lab=f3_s}
C {lab_pin.sym} 960 2230 0 0 {name=l264 lab=vss}
C {asap7/cap.sym} 1280 2200 0 0 {name=Cw_f3_y value="\{cwire*cscale\}"}
C {lab_pin.sym} 1280 2170 0 0 {name=l265 lab=f3_y}
C {lab_pin.sym} 1280 2230 0 0 {name=l266 lab=vss}
C {asap7/cap.sym} 1600 2200 0 0 {name=Cw_f3_m value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 2170 0 0 {name=l267 lab=f3_m}
C {lab_pin.sym} 1600 2230 0 0 {name=l268 lab=vss}
C {asap7/cap.sym} 1920 2200 0 0 {name=Cw_f3_k value="\{cwire*cscale\}"}
C {lab_pin.sym} 1920 2170 0 0 {name=l269 lab=f3_k}
C {lab_pin.sym} 1920 2230 0 0 {name=l270 lab=vss}
C {asap7/cap.sym} 2240 2200 0 0 {name=Cw_pclk value="\{cwire*cscale\}"}
C {lab_pin.sym} 2240 2170 0 0 {name=l271 lab=pclk}
C {lab_pin.sym} 2240 2230 0 0 {name=l272 lab=vss}
