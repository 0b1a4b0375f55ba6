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
C {asap7/pfet.sym} -20 50 2 1 {name=inp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 0 50 0 1 {name=l1 lab=vdd}
T {2 fins: load matched on all phases} 5 72 0 0 0.15 0.15 {}
C {asap7/nfet.sym} -20 150 0 0 {name=inn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 0 150 0 1 {name=l2 lab=vss}
T {2 fins: load matched on all phases} 5 172 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 50 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 60 100 0 1 {name=l4 lab=clkb}
C {asap7/pfet.sym} 480 50 2 1 {name=bufp model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 500 50 0 1 {name=l5 lab=vdd}
T {6 fins: drives 20 clock gates} 505 72 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 480 150 0 0 {name=bufn model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 500 150 0 1 {name=l6 lab=vss}
T {6 fins: drives 20 clock gates} 505 172 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 100 0 1 {name=l7 lab=clki}
C {asap7/pfet.sym} 860 50 2 1 {name=sy_in model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 880 50 0 1 {name=l8 lab=vdd}
T {2 fins: samples rst} 885 72 0 0 0.15 0.15 {}
C {lab_wire.sym} 880 100 0 0 {name=l9 lab=sy_a}
C {asap7/pfet.sym} 860 150 2 1 {name=sy_ck model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 880 150 0 1 {name=l10 lab=vdd}
T {2 fins: clocked, kept next to x} 885 172 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 860 250 0 0 {name=sy_ip model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 880 250 0 1 {name=l11 lab=vss}
T {1 fin: samples rst} 885 272 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 50 0 0 {name=l12 lab=rst}
C {lab_pin.sym} 820 150 0 0 {name=l13 lab=clki}
C {lab_pin.sym} 820 250 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 940 200 0 1 {name=l15 lab=sy_x}
C {asap7/pfet.sym} 1360 50 2 1 {name=sy_pre model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1380 50 0 1 {name=l16 lab=vdd}
T {2 fins: precharges y} 1385 72 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1360 150 0 0 {name=sy_evx model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1380 150 0 1 {name=l17 lab=vss}
T {2 fins: discharges y} 1385 172 0 0 0.15 0.15 {}
C {lab_wire.sym} 1380 200 0 0 {name=l18 lab=sy_m}
C {asap7/nfet.sym} 1360 250 0 0 {name=sy_evc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1380 250 0 1 {name=l19 lab=vss}
T {2 fins: clocked foot} 1385 272 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 50 0 0 {name=l20 lab=clki}
C {lab_pin.sym} 1320 250 0 0 {name=l21 lab=clki}
C {lab_pin.sym} 1440 100 0 1 {name=l22 lab=sy_y}
C {asap7/pfet.sym} 1860 50 2 1 {name=sy_up model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1880 50 0 1 {name=l23 lab=vdd}
T {2 fins: output pull-up} 1885 72 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1860 150 0 0 {name=sy_dnc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1880 150 0 1 {name=l24 lab=vss}
T {2 fins: clock next to output} 1885 172 0 0 0.15 0.15 {}
C {lab_wire.sym} 1880 200 0 0 {name=l25 lab=sy_k}
C {asap7/nfet.sym} 1860 250 0 0 {name=sy_dny model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1880 250 0 1 {name=l26 lab=vss}
T {2 fins: output pull-down} 1885 272 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 150 0 0 {name=l27 lab=clki}
C {lab_pin.sym} 1940 100 0 1 {name=l28 lab=rsb}
C {asap7/pfet.sym} 2360 50 2 1 {name=rsp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2380 50 0 1 {name=l29 lab=vdd}
T {2 fins: counter reset gates} 2385 72 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2360 150 0 0 {name=rsn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2380 150 0 1 {name=l30 lab=vss}
T {2 fins: counter reset gates} 2385 172 0 0 0.15 0.15 {}
C {lab_pin.sym} 2440 100 0 1 {name=l31 lab=rs}
C {lab_pin.sym} -60 0 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} -60 300 0 0 {name=l33 lab=vss}
C {asap7/pfet.sym} -20 550 2 1 {name=f1_p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 0 550 0 1 {name=l34 lab=vdd}
T {2 fins: loop path at 5 ghz} 5 572 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 300 550 2 1 {name=f1_p3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 550 0 1 {name=l35 lab=vdd}
T {2 fins: loop path at 5 ghz} 325 572 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 620 550 2 1 {name=f1_pr model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 550 0 1 {name=l36 lab=vdd}
T {1 fin: reset only} 645 572 0 0 0.15 0.15 {}
C {lab_wire.sym} 0 600 0 0 {name=l37 lab=f1_a}
C {asap7/pfet.sym} -20 650 2 1 {name=f1_ck model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 0 650 0 1 {name=l38 lab=vdd}
T {3 fins: clocked, kept next to x} 5 672 0 0 0.15 0.15 {}
C {asap7/nfet.sym} -20 750 0 0 {name=f1_n2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 0 750 0 1 {name=l39 lab=vss}
T {3 fins: three-high stack} 5 772 0 0 0.15 0.15 {}
C {lab_wire.sym} 0 800 0 0 {name=l40 lab=f1_s1}
C {asap7/nfet.sym} -20 850 0 0 {name=f1_n3 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 0 850 0 1 {name=l41 lab=vss}
T {3 fins: three-high stack} 5 872 0 0 0.15 0.15 {}
C {lab_wire.sym} 0 900 0 0 {name=l42 lab=f1_s2}
C {asap7/nfet.sym} -20 950 0 0 {name=f1_nr model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 0 950 0 1 {name=l43 lab=vss}
T {3 fins: three-high stack} 5 972 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 550 0 0 {name=l44 lab=q2b}
C {lab_pin.sym} -60 650 0 0 {name=l45 lab=clki}
C {lab_pin.sym} -60 750 0 0 {name=l46 lab=q2b}
C {lab_pin.sym} -60 850 0 0 {name=l47 lab=q3b}
C {lab_pin.sym} -60 950 0 0 {name=l48 lab=rsb}
C {lab_pin.sym} 260 550 0 0 {name=l49 lab=q3b}
C {lab_pin.sym} 580 550 0 0 {name=l50 lab=rsb}
C {lab_pin.sym} 700 700 0 1 {name=l51 lab=f1_x}
C {asap7/pfet.sym} 1120 550 2 1 {name=f1_pre model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 550 0 1 {name=l52 lab=vdd}
T {2 fins: precharges y} 1145 572 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1120 650 0 0 {name=f1_evx model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 650 0 1 {name=l53 lab=vss}
T {2 fins: discharges y} 1145 672 0 0 0.15 0.15 {}
C {lab_wire.sym} 1140 700 0 0 {name=l54 lab=f1_m}
C {asap7/nfet.sym} 1120 750 0 0 {name=f1_evc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 750 0 1 {name=l55 lab=vss}
T {2 fins: clocked foot} 1145 772 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 550 0 0 {name=l56 lab=clki}
C {lab_pin.sym} 1080 750 0 0 {name=l57 lab=clki}
C {lab_pin.sym} 1200 600 0 1 {name=l58 lab=f1_y}
C {asap7/pfet.sym} 1620 550 2 1 {name=f1_up model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1640 550 0 1 {name=l59 lab=vdd}
T {2 fins: output pull-up} 1645 572 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1620 650 0 0 {name=f1_dnc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1640 650 0 1 {name=l60 lab=vss}
T {2 fins: clock next to output} 1645 672 0 0 0.15 0.15 {}
C {lab_wire.sym} 1640 700 0 0 {name=l61 lab=f1_k}
C {asap7/nfet.sym} 1620 750 0 0 {name=f1_dny model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1640 750 0 1 {name=l62 lab=vss}
T {2 fins: output pull-down} 1645 772 0 0 0.15 0.15 {}
C {lab_pin.sym} 1580 650 0 0 {name=l63 lab=clki}
C {lab_pin.sym} 1700 600 0 1 {name=l64 lab=q1b}
C {asap7/pfet.sym} 2120 550 2 1 {name=f2_in model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2140 550 0 1 {name=l65 lab=vdd}
T {2 fins: loop path at 5 ghz} 2145 572 0 0 0.15 0.15 {}
C {lab_wire.sym} 2140 600 0 0 {name=l66 lab=f2_a}
C {asap7/pfet.sym} 2120 650 2 1 {name=f2_ck model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2140 650 0 1 {name=l67 lab=vdd}
T {2 fins: clocked, kept next to x} 2145 672 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2120 750 0 0 {name=f2_ip model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2140 750 0 1 {name=l68 lab=vss}
T {2 fins: loop path at 5 ghz} 2145 772 0 0 0.15 0.15 {}
C {lab_pin.sym} 2080 650 0 0 {name=l69 lab=clki}
C {lab_pin.sym} 2200 700 0 1 {name=l70 lab=f2_x}
C {asap7/pfet.sym} 2620 550 2 1 {name=f2_pre model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2640 550 0 1 {name=l71 lab=vdd}
T {2 fins: precharges y} 2645 572 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2620 650 0 0 {name=f2_evx model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2640 650 0 1 {name=l72 lab=vss}
T {2 fins: discharges y} 2645 672 0 0 0.15 0.15 {}
C {lab_wire.sym} 2640 700 0 0 {name=l73 lab=f2_m}
C {asap7/nfet.sym} 2620 750 0 0 {name=f2_evc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2640 750 0 1 {name=l74 lab=vss}
T {2 fins: clocked foot} 2645 772 0 0 0.15 0.15 {}
C {lab_pin.sym} 2580 550 0 0 {name=l75 lab=clki}
C {lab_pin.sym} 2580 750 0 0 {name=l76 lab=clki}
C {lab_pin.sym} 2700 600 0 1 {name=l77 lab=f2_y}
C {asap7/pfet.sym} 3120 550 2 1 {name=f2_up model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3140 550 0 1 {name=l78 lab=vdd}
T {3 fins: drives q2b, ff3, pclk} 3145 572 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3120 650 0 0 {name=f2_dnc model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3140 650 0 1 {name=l79 lab=vss}
T {3 fins: clock next to output} 3145 672 0 0 0.15 0.15 {}
C {lab_wire.sym} 3140 700 0 0 {name=l80 lab=f2_k}
C {asap7/nfet.sym} 3120 750 0 0 {name=f2_dny model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3140 750 0 1 {name=l81 lab=vss}
T {3 fins: output pull-down} 3145 772 0 0 0.15 0.15 {}
C {lab_pin.sym} 3080 650 0 0 {name=l82 lab=clki}
C {lab_pin.sym} 3200 600 0 1 {name=l83 lab=q2}
C {lab_pin.sym} -60 500 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} -60 1000 0 0 {name=l85 lab=vss}
C {asap7/pfet.sym} -20 1250 2 1 {name=f3_pq model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 0 1250 0 1 {name=l86 lab=vdd}
T {2 fins: loop path at 5 ghz} 5 1272 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 300 1250 2 1 {name=f3_pm model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 1250 0 1 {name=l87 lab=vdd}
T {1 fin: mode input is slow} 325 1272 0 0 0.15 0.15 {}
C {lab_wire.sym} 0 1300 0 0 {name=l88 lab=f3_a}
C {asap7/pfet.sym} -20 1350 2 1 {name=f3_ck model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 0 1350 0 1 {name=l89 lab=vdd}
T {2 fins: clocked, kept next to x} 5 1372 0 0 0.15 0.15 {}
C {asap7/nfet.sym} -20 1450 0 0 {name=f3_nq model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 0 1450 0 1 {name=l90 lab=vss}
T {2 fins: two-high stack} 5 1472 0 0 0.15 0.15 {}
C {lab_wire.sym} 0 1500 0 0 {name=l91 lab=f3_s}
C {asap7/nfet.sym} -20 1550 0 0 {name=f3_nm model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 0 1550 0 1 {name=l92 lab=vss}
T {2 fins: two-high stack} 5 1572 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 1250 0 0 {name=l93 lab=q2}
C {lab_pin.sym} -60 1350 0 0 {name=l94 lab=clki}
C {lab_pin.sym} -60 1450 0 0 {name=l95 lab=q2}
C {lab_pin.sym} -60 1550 0 0 {name=l96 lab=mc}
C {lab_pin.sym} 260 1250 0 0 {name=l97 lab=mc}
C {lab_pin.sym} 380 1400 0 1 {name=l98 lab=f3_x}
C {asap7/pfet.sym} 800 1250 2 1 {name=f3_pre model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1250 0 1 {name=l99 lab=vdd}
T {2 fins: precharges y} 825 1272 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 1350 0 0 {name=f3_evx model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1350 0 1 {name=l100 lab=vss}
T {2 fins: discharges y} 825 1372 0 0 0.15 0.15 {}
C {lab_wire.sym} 820 1400 0 0 {name=l101 lab=f3_m}
C {asap7/nfet.sym} 800 1450 0 0 {name=f3_evc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1450 0 1 {name=l102 lab=vss}
T {2 fins: clocked foot} 825 1472 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 1250 0 0 {name=l103 lab=clki}
C {lab_pin.sym} 760 1450 0 0 {name=l104 lab=clki}
C {lab_pin.sym} 880 1300 0 1 {name=l105 lab=f3_y}
C {asap7/pfet.sym} 1300 1250 2 1 {name=f3_up model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 1250 0 1 {name=l106 lab=vdd}
T {2 fins: output pull-up} 1325 1272 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 1350 0 0 {name=f3_dnc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 1350 0 1 {name=l107 lab=vss}
T {2 fins: clock next to output} 1325 1372 0 0 0.15 0.15 {}
C {lab_wire.sym} 1320 1400 0 0 {name=l108 lab=f3_k}
C {asap7/nfet.sym} 1300 1450 0 0 {name=f3_dny model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 1450 0 1 {name=l109 lab=vss}
T {2 fins: output pull-down} 1325 1472 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 1350 0 0 {name=l110 lab=clki}
C {lab_pin.sym} 1380 1300 0 1 {name=l111 lab=q3b}
C {asap7/pfet.sym} 1680 1250 2 1 {name=q2bp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 1250 0 1 {name=l112 lab=vdd}
T {2 fins: ff1 input and pclk} 1705 1272 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1680 1350 0 0 {name=q2bn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 1350 0 1 {name=l113 lab=vss}
T {2 fins: ff1 input and pclk} 1705 1372 0 0 0.15 0.15 {}
C {lab_pin.sym} 1640 1250 0 0 {name=l114 lab=q2}
C {lab_pin.sym} 1760 1300 0 1 {name=l115 lab=q2b}
C {asap7/pfet.sym} 2180 1250 2 1 {name=pckp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2200 1250 0 1 {name=l116 lab=vdd}
T {2 fins: clocks two counter flops} 2205 1272 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2180 1350 0 0 {name=pckn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2200 1350 0 1 {name=l117 lab=vss}
T {2 fins: clocks two counter flops} 2205 1372 0 0 0.15 0.15 {}
C {lab_pin.sym} 2260 1300 0 1 {name=l118 lab=pclk}
C {lab_pin.sym} -60 1200 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} -60 1600 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 0 1850 0 0 {name=l121 lab=clkb}
C {lab_pin.sym} 0 1910 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 200 1850 0 0 {name=l123 lab=clki}
C {lab_pin.sym} 200 1910 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 400 1850 0 0 {name=l125 lab=sy_x}
C {lab_pin.sym} 400 1910 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 600 1850 0 0 {name=l127 lab=sy_a}
C {lab_pin.sym} 600 1910 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 800 1850 0 0 {name=l129 lab=sy_y}
C {lab_pin.sym} 800 1910 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1000 1850 0 0 {name=l131 lab=sy_m}
C {lab_pin.sym} 1000 1910 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 1200 1850 0 0 {name=l133 lab=rsb}
C {lab_pin.sym} 1200 1910 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1400 1850 0 0 {name=l135 lab=sy_k}
C {lab_pin.sym} 1400 1910 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 1600 1850 0 0 {name=l137 lab=rs}
C {lab_pin.sym} 1600 1910 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1800 1850 0 0 {name=l139 lab=f1_x}
C {lab_pin.sym} 1800 1910 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 2000 1850 0 0 {name=l141 lab=f1_a}
C {lab_pin.sym} 2000 1910 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 2200 1850 0 0 {name=l143 lab=q2b}
C {lab_pin.sym} 2200 1910 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 0 2050 0 0 {name=l145 lab=q3b}
C {lab_pin.sym} 0 2110 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 200 2050 0 0 {name=l147 lab=f1_s1}
C {lab_pin.sym} 200 2110 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 400 2050 0 0 {name=l149 lab=f1_s2}
C {lab_pin.sym} 400 2110 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 600 2050 0 0 {name=l151 lab=f1_y}
C {lab_pin.sym} 600 2110 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 800 2050 0 0 {name=l153 lab=f1_m}
C {lab_pin.sym} 800 2110 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1000 2050 0 0 {name=l155 lab=q1b}
C {lab_pin.sym} 1000 2110 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 1200 2050 0 0 {name=l157 lab=f1_k}
C {lab_pin.sym} 1200 2110 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 1400 2050 0 0 {name=l159 lab=f2_x}
C {lab_pin.sym} 1400 2110 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 1600 2050 0 0 {name=l161 lab=f2_a}
C {lab_pin.sym} 1600 2110 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 1800 2050 0 0 {name=l163 lab=f2_y}
C {lab_pin.sym} 1800 2110 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 2000 2050 0 0 {name=l165 lab=f2_m}
C {lab_pin.sym} 2000 2110 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 2200 2050 0 0 {name=l167 lab=q2}
C {lab_pin.sym} 2200 2110 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 0 2250 0 0 {name=l169 lab=f2_k}
C {lab_pin.sym} 0 2310 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 200 2250 0 0 {name=l171 lab=f3_x}
C {lab_pin.sym} 200 2310 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 400 2250 0 0 {name=l173 lab=f3_a}
C {lab_pin.sym} 400 2310 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 600 2250 0 0 {name=l175 lab=f3_s}
C {lab_pin.sym} 600 2310 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 800 2250 0 0 {name=l177 lab=f3_y}
C {lab_pin.sym} 800 2310 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 1000 2250 0 0 {name=l179 lab=f3_m}
C {lab_pin.sym} 1000 2310 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 1200 2250 0 0 {name=l181 lab=f3_k}
C {lab_pin.sym} 1200 2310 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1400 2250 0 0 {name=l183 lab=pclk}
C {lab_pin.sym} 1400 2310 0 0 {name=l184 lab=vss}
T {wire load on every local net} 0 1800 0 0 0.15 0.15 {}
C {asap7/cap.sym} 0 1880 0 0 {name=Cw_clkb value="\{cwire*cscale\}"}
C {asap7/cap.sym} 200 1880 0 0 {name=Cw_clki value="\{cwire*cscale\}"}
C {asap7/cap.sym} 400 1880 0 0 {name=Cw_sy_x value="\{cwire*cscale\}"}
C {asap7/cap.sym} 600 1880 0 0 {name=Cw_sy_a value="\{cwire*cscale\}"}
C {asap7/cap.sym} 800 1880 0 0 {name=Cw_sy_y value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1000 1880 0 0 {name=Cw_sy_m value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1200 1880 0 0 {name=Cw_rsb value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1400 1880 0 0 {name=Cw_sy_k value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1600 1880 0 0 {name=Cw_rs value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1800 1880 0 0 {name=Cw_f1_x value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2000 1880 0 0 {name=Cw_f1_a value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2200 1880 0 0 {name=Cw_q2b value="\{cwire*cscale\}"}
C {asap7/cap.sym} 0 2080 0 0 {name=Cw_q3b value="\{cwire*cscale\}"}
C {asap7/cap.sym} 200 2080 0 0 {name=Cw_f1_s1 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 400 2080 0 0 {name=Cw_f1_s2 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 600 2080 0 0 {name=Cw_f1_y value="\{cwire*cscale\}"}
C {asap7/cap.sym} 800 2080 0 0 {name=Cw_f1_m value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1000 2080 0 0 {name=Cw_q1b value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1200 2080 0 0 {name=Cw_f1_k value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1400 2080 0 0 {name=Cw_f2_x value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1600 2080 0 0 {name=Cw_f2_a value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1800 2080 0 0 {name=Cw_f2_y value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2000 2080 0 0 {name=Cw_f2_m value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2200 2080 0 0 {name=Cw_q2 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 0 2280 0 0 {name=Cw_f2_k value="\{cwire*cscale\}"}
C {asap7/cap.sym} 200 2280 0 0 {name=Cw_f3_x value="\{cwire*cscale\}"}
C {asap7/cap.sym} 400 2280 0 0 {name=Cw_f3_a value="\{cwire*cscale\}"}
C {asap7/cap.sym} 600 2280 0 0 {name=Cw_f3_s value="\{cwire*cscale\}"}
C {asap7/cap.sym} 800 2280 0 0 {name=Cw_f3_y value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1000 2280 0 0 {name=Cw_f3_m value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1200 2280 0 0 {name=Cw_f3_k value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1400 2280 0 0 {name=Cw_pclk value="\{cwire*cscale\}"}
N -60 0 0 0 {}
N -60 50 -40 50 {}
N -60 300 0 300 {}
N -60 500 0 500 {}
N -60 550 -40 550 {}
N -60 650 -40 650 {}
N -60 750 -40 750 {}
N -60 850 -40 850 {}
N -60 950 -40 950 {}
N -60 1000 0 1000 {}
N -60 1200 0 1200 {}
N -60 1250 -40 1250 {}
N -60 1350 -40 1350 {}
N -60 1450 -40 1450 {}
N -60 1550 -40 1550 {}
N -60 1600 0 1600 {}
N -40 50 -40 150 {}
N 0 0 0 20 {}
N 0 0 500 0 {}
N 0 80 0 100 {}
N 0 100 0 120 {}
N 0 100 60 100 {}
N 0 180 0 200 {}
N 0 200 0 300 {}
N 0 300 500 300 {}
N 0 500 0 520 {}
N 0 500 320 500 {}
N 0 580 0 600 {}
N 0 600 0 620 {}
N 0 600 320 600 {}
N 0 680 0 700 {}
N 0 700 0 720 {}
N 0 700 700 700 {}
N 0 780 0 800 {}
N 0 800 0 820 {}
N 0 880 0 900 {}
N 0 900 0 920 {}
N 0 980 0 1000 {}
N 0 1000 1140 1000 {}
N 0 1200 0 1220 {}
N 0 1200 320 1200 {}
N 0 1280 0 1300 {}
N 0 1300 0 1320 {}
N 0 1300 320 1300 {}
N 0 1380 0 1400 {}
N 0 1400 0 1420 {}
N 0 1400 380 1400 {}
N 0 1480 0 1500 {}
N 0 1500 0 1520 {}
N 0 1580 0 1600 {}
N 0 1600 820 1600 {}
N 60 100 400 100 {}
N 260 550 280 550 {}
N 260 1250 280 1250 {}
N 320 500 320 520 {}
N 320 500 640 500 {}
N 320 580 320 600 {}
N 320 600 640 600 {}
N 320 1200 320 1220 {}
N 320 1200 820 1200 {}
N 320 1280 320 1300 {}
N 380 1400 720 1400 {}
N 400 50 400 100 {}
N 400 50 460 50 {}
N 400 100 400 150 {}
N 400 150 460 150 {}
N 500 0 500 20 {}
N 500 0 880 0 {}
N 500 80 500 100 {}
N 500 100 500 120 {}
N 500 100 560 100 {}
N 500 180 500 200 {}
N 500 200 500 300 {}
N 500 300 880 300 {}
N 580 550 600 550 {}
N 640 500 640 520 {}
N 640 500 1140 500 {}
N 640 580 640 600 {}
N 700 700 1040 700 {}
N 720 1350 720 1400 {}
N 720 1350 780 1350 {}
N 760 1250 780 1250 {}
N 760 1450 780 1450 {}
N 820 50 840 50 {}
N 820 150 840 150 {}
N 820 250 840 250 {}
N 820 1200 820 1220 {}
N 820 1200 1320 1200 {}
N 820 1280 820 1300 {}
N 820 1300 820 1320 {}
N 820 1300 880 1300 {}
N 820 1380 820 1400 {}
N 820 1400 820 1420 {}
N 820 1480 820 1500 {}
N 820 1500 820 1600 {}
N 820 1600 1320 1600 {}
N 880 0 880 20 {}
N 880 0 1380 0 {}
N 880 80 880 100 {}
N 880 100 880 120 {}
N 880 180 880 200 {}
N 880 200 880 220 {}
N 880 200 940 200 {}
N 880 280 880 300 {}
N 880 300 1380 300 {}
N 880 1300 1220 1300 {}
N 940 200 1280 200 {}
N 1040 650 1040 700 {}
N 1040 650 1100 650 {}
N 1080 550 1100 550 {}
N 1080 750 1100 750 {}
N 1140 500 1140 520 {}
N 1140 500 1640 500 {}
N 1140 580 1140 600 {}
N 1140 600 1140 620 {}
N 1140 600 1200 600 {}
N 1140 680 1140 700 {}
N 1140 700 1140 720 {}
N 1140 780 1140 800 {}
N 1140 800 1140 1000 {}
N 1140 1000 1640 1000 {}
N 1200 600 1540 600 {}
N 1220 1250 1220 1300 {}
N 1220 1250 1280 1250 {}
N 1220 1300 1220 1450 {}
N 1220 1450 1280 1450 {}
N 1260 1350 1280 1350 {}
N 1280 150 1280 200 {}
N 1280 150 1340 150 {}
N 1320 50 1340 50 {}
N 1320 250 1340 250 {}
N 1320 1200 1320 1220 {}
N 1320 1200 1700 1200 {}
N 1320 1280 1320 1300 {}
N 1320 1300 1320 1320 {}
N 1320 1300 1380 1300 {}
N 1320 1380 1320 1400 {}
N 1320 1400 1320 1420 {}
N 1320 1480 1320 1500 {}
N 1320 1500 1320 1600 {}
N 1320 1600 1700 1600 {}
N 1380 0 1380 20 {}
N 1380 0 1880 0 {}
N 1380 80 1380 100 {}
N 1380 100 1380 120 {}
N 1380 100 1440 100 {}
N 1380 180 1380 200 {}
N 1380 200 1380 220 {}
N 1380 280 1380 300 {}
N 1380 300 1880 300 {}
N 1440 100 1780 100 {}
N 1540 550 1540 600 {}
N 1540 550 1600 550 {}
N 1540 600 1540 750 {}
N 1540 750 1600 750 {}
N 1580 650 1600 650 {}
N 1640 500 1640 520 {}
N 1640 500 2140 500 {}
N 1640 580 1640 600 {}
N 1640 600 1640 620 {}
N 1640 600 1700 600 {}
N 1640 680 1640 700 {}
N 1640 700 1640 720 {}
N 1640 780 1640 800 {}
N 1640 800 1640 1000 {}
N 1640 1000 2140 1000 {}
N 1640 1250 1660 1250 {}
N 1660 1250 1660 1350 {}
N 1700 600 2040 600 {}
N 1700 1200 1700 1220 {}
N 1700 1200 2200 1200 {}
N 1700 1280 1700 1300 {}
N 1700 1300 1700 1320 {}
N 1700 1300 1760 1300 {}
N 1700 1380 1700 1400 {}
N 1700 1400 1700 1600 {}
N 1700 1600 2200 1600 {}
N 1760 1300 2100 1300 {}
N 1780 50 1780 100 {}
N 1780 50 1840 50 {}
N 1780 100 1780 250 {}
N 1780 250 1840 250 {}
N 1820 150 1840 150 {}
N 1880 0 1880 20 {}
N 1880 0 2380 0 {}
N 1880 80 1880 100 {}
N 1880 100 1880 120 {}
N 1880 100 1940 100 {}
N 1880 180 1880 200 {}
N 1880 200 1880 220 {}
N 1880 280 1880 300 {}
N 1880 300 2380 300 {}
N 1940 100 2280 100 {}
N 2040 550 2040 600 {}
N 2040 550 2100 550 {}
N 2040 600 2040 750 {}
N 2040 750 2100 750 {}
N 2080 650 2100 650 {}
N 2100 1250 2100 1300 {}
N 2100 1250 2160 1250 {}
N 2100 1300 2100 1350 {}
N 2100 1350 2160 1350 {}
N 2140 500 2140 520 {}
N 2140 500 2640 500 {}
N 2140 580 2140 600 {}
N 2140 600 2140 620 {}
N 2140 680 2140 700 {}
N 2140 700 2140 720 {}
N 2140 700 2200 700 {}
N 2140 780 2140 800 {}
N 2140 800 2140 1000 {}
N 2140 1000 2640 1000 {}
N 2200 700 2540 700 {}
N 2200 1200 2200 1220 {}
N 2200 1280 2200 1300 {}
N 2200 1300 2200 1320 {}
N 2200 1300 2260 1300 {}
N 2200 1380 2200 1400 {}
N 2200 1400 2200 1600 {}
N 2280 50 2280 100 {}
N 2280 50 2340 50 {}
N 2280 100 2280 150 {}
N 2280 150 2340 150 {}
N 2380 0 2380 20 {}
N 2380 80 2380 100 {}
N 2380 100 2380 120 {}
N 2380 100 2440 100 {}
N 2380 180 2380 200 {}
N 2380 200 2380 300 {}
N 2540 650 2540 700 {}
N 2540 650 2600 650 {}
N 2580 550 2600 550 {}
N 2580 750 2600 750 {}
N 2640 500 2640 520 {}
N 2640 500 3140 500 {}
N 2640 580 2640 600 {}
N 2640 600 2640 620 {}
N 2640 600 2700 600 {}
N 2640 680 2640 700 {}
N 2640 700 2640 720 {}
N 2640 780 2640 800 {}
N 2640 800 2640 1000 {}
N 2640 1000 3140 1000 {}
N 2700 600 3040 600 {}
N 3040 550 3040 600 {}
N 3040 550 3100 550 {}
N 3040 600 3040 750 {}
N 3040 750 3100 750 {}
N 3080 650 3100 650 {}
N 3140 500 3140 520 {}
N 3140 580 3140 600 {}
N 3140 600 3140 620 {}
N 3140 600 3200 600 {}
N 3140 680 3140 700 {}
N 3140 700 3140 720 {}
N 3140 780 3140 800 {}
N 3140 800 3140 1000 {}
