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
C {asap7/pfet.sym} -20 50 2 1 {name=b0_p0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 0 50 0 1 {name=l1 lab=vdd}
T {1 fin: slow counter logic} 5 72 0 0 0.15 0.15 {}
C {lab_wire.sym} 0 100 0 0 {name=l2 lab=b0_b}
C {asap7/pfet.sym} -20 150 2 1 {name=b0_p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 0 150 0 1 {name=l3 lab=vdd}
T {1 fin: slow counter logic} 5 172 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 300 150 2 1 {name=b0_p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 150 0 1 {name=l4 lab=vdd}
T {1 fin: static input} 325 172 0 0 0.15 0.15 {}
C {lab_wire.sym} 0 200 0 0 {name=l5 lab=b0_a}
C {asap7/pfet.sym} -20 250 2 1 {name=b0_ck model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 0 250 0 1 {name=l6 lab=vdd}
T {1 fin: clocked, kept next to x} 5 272 0 0 0.15 0.15 {}
C {asap7/nfet.sym} -20 350 0 0 {name=b0_n0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 0 350 0 1 {name=l7 lab=vss}
T {1 fin: slow counter logic} 5 372 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 350 0 0 {name=b0_n1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 350 0 1 {name=l8 lab=vss}
T {1 fin: slow counter logic} 325 372 0 0 0.15 0.15 {}
C {lab_wire.sym} 320 400 0 0 {name=l9 lab=b0_s}
C {asap7/nfet.sym} 300 450 0 0 {name=b0_n2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 450 0 1 {name=l10 lab=vss}
T {1 fin: static input} 325 472 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 50 0 0 {name=l11 lab=c0b}
C {lab_pin.sym} -60 150 0 0 {name=l12 lab=c1b}
C {lab_pin.sym} -60 250 0 0 {name=l13 lab=pclk}
C {lab_pin.sym} -60 350 0 0 {name=l14 lab=c0b}
C {lab_pin.sym} 260 150 0 0 {name=l15 lab=prog0}
C {lab_pin.sym} 260 350 0 0 {name=l16 lab=c1b}
C {lab_pin.sym} 260 450 0 0 {name=l17 lab=prog0}
C {lab_pin.sym} 380 300 0 1 {name=l18 lab=b0_x}
C {asap7/pfet.sym} 800 50 2 1 {name=b0_pre model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 50 0 1 {name=l19 lab=vdd}
T {1 fin: precharges y} 825 72 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 150 0 0 {name=b0_evx model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 150 0 1 {name=l20 lab=vss}
T {1 fin: discharges y} 825 172 0 0 0.15 0.15 {}
C {lab_wire.sym} 820 200 0 0 {name=l21 lab=b0_m}
C {asap7/nfet.sym} 800 250 0 0 {name=b0_evc model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 250 0 1 {name=l22 lab=vss}
T {1 fin: clocked foot} 825 272 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 50 0 0 {name=l23 lab=pclk}
C {lab_pin.sym} 760 250 0 0 {name=l24 lab=pclk}
C {lab_pin.sym} 880 100 0 1 {name=l25 lab=b0_y}
C {asap7/pfet.sym} 1300 50 2 1 {name=b0_up model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 50 0 1 {name=l26 lab=vdd}
T {1 fin: output pull-up} 1325 72 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1620 50 2 1 {name=b0_rst model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1640 50 0 1 {name=l27 lab=vdd}
T {1 fin: holds c0 low in reset} 1645 72 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 150 0 0 {name=b0_dnc model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 150 0 1 {name=l28 lab=vss}
T {1 fin: clock next to output} 1325 172 0 0 0.15 0.15 {}
C {lab_wire.sym} 1320 200 0 0 {name=l29 lab=b0_k}
C {asap7/nfet.sym} 1300 250 0 0 {name=b0_dny model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 250 0 1 {name=l30 lab=vss}
T {1 fin: output pull-down} 1325 272 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 150 0 0 {name=l31 lab=pclk}
C {lab_pin.sym} 1580 50 0 0 {name=l32 lab=rsb}
C {lab_pin.sym} 1700 100 0 1 {name=l33 lab=c0b}
C {asap7/pfet.sym} 2120 50 2 1 {name=c0p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2140 50 0 1 {name=l34 lab=vdd}
T {1 fin: light logic load} 2145 72 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2120 150 0 0 {name=c0n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2140 150 0 1 {name=l35 lab=vss}
T {1 fin: light logic load} 2145 172 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 100 0 1 {name=l36 lab=c0}
C {lab_pin.sym} -60 0 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -60 500 0 0 {name=l38 lab=vss}
C {asap7/pfet.sym} -20 750 2 1 {name=b1_p0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 0 750 0 1 {name=l39 lab=vdd}
T {1 fin: slow counter logic} 5 772 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 300 750 2 1 {name=b1_p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 750 0 1 {name=l40 lab=vdd}
T {1 fin: slow counter logic} 325 772 0 0 0.15 0.15 {}
C {lab_wire.sym} 0 800 0 0 {name=l41 lab=b1_b}
C {asap7/pfet.sym} -20 850 2 1 {name=b1_p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 0 850 0 1 {name=l42 lab=vdd}
T {1 fin: slow counter logic} 5 872 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 300 850 2 1 {name=b1_p3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 850 0 1 {name=l43 lab=vdd}
T {1 fin: slow counter logic} 325 872 0 0 0.15 0.15 {}
C {lab_wire.sym} 320 900 0 0 {name=l44 lab=b1_e}
C {asap7/pfet.sym} 300 950 2 1 {name=b1_p4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 950 0 1 {name=l45 lab=vdd}
T {1 fin: static input} 325 972 0 0 0.15 0.15 {}
C {lab_wire.sym} 0 1000 0 0 {name=l46 lab=b1_a}
C {asap7/pfet.sym} -20 1050 2 1 {name=b1_ck model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 0 1050 0 1 {name=l47 lab=vdd}
T {1 fin: clocked, kept next to x} 5 1072 0 0 0.15 0.15 {}
C {asap7/nfet.sym} -20 1150 0 0 {name=b1_n0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 0 1150 0 1 {name=l48 lab=vss}
T {1 fin: slow counter logic} 5 1172 0 0 0.15 0.15 {}
C {lab_wire.sym} 0 1200 0 0 {name=l49 lab=b1_s}
C {asap7/nfet.sym} -20 1250 0 0 {name=b1_n1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 0 1250 0 1 {name=l50 lab=vss}
T {1 fin: slow counter logic} 5 1272 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 1150 0 0 {name=b1_n2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 1150 0 1 {name=l51 lab=vss}
T {1 fin: slow counter logic} 325 1172 0 0 0.15 0.15 {}
C {lab_wire.sym} 320 1200 0 0 {name=l52 lab=b1_t}
C {asap7/nfet.sym} 300 1250 0 0 {name=b1_n3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 1250 0 1 {name=l53 lab=vss}
T {1 fin: slow counter logic} 325 1272 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 620 1250 0 0 {name=b1_n4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 1250 0 1 {name=l54 lab=vss}
T {1 fin: static input} 645 1272 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 750 0 0 {name=l55 lab=c1}
C {lab_pin.sym} -60 850 0 0 {name=l56 lab=c1b}
C {lab_pin.sym} -60 1050 0 0 {name=l57 lab=pclk}
C {lab_pin.sym} -60 1150 0 0 {name=l58 lab=c1}
C {lab_pin.sym} -60 1250 0 0 {name=l59 lab=c0}
C {lab_pin.sym} 260 750 0 0 {name=l60 lab=c0}
C {lab_pin.sym} 260 850 0 0 {name=l61 lab=c0b}
C {lab_pin.sym} 260 950 0 0 {name=l62 lab=prog1}
C {lab_pin.sym} 260 1150 0 0 {name=l63 lab=c1b}
C {lab_pin.sym} 260 1250 0 0 {name=l64 lab=c0b}
C {lab_pin.sym} 580 1250 0 0 {name=l65 lab=prog1}
C {lab_pin.sym} 700 1100 0 1 {name=l66 lab=b1_x}
C {asap7/pfet.sym} 1120 750 2 1 {name=b1_pre model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 750 0 1 {name=l67 lab=vdd}
T {1 fin: precharges y} 1145 772 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1120 850 0 0 {name=b1_evx model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 850 0 1 {name=l68 lab=vss}
T {1 fin: discharges y} 1145 872 0 0 0.15 0.15 {}
C {lab_wire.sym} 1140 900 0 0 {name=l69 lab=b1_m}
C {asap7/nfet.sym} 1120 950 0 0 {name=b1_evc model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 950 0 1 {name=l70 lab=vss}
T {1 fin: clocked foot} 1145 972 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 750 0 0 {name=l71 lab=pclk}
C {lab_pin.sym} 1080 950 0 0 {name=l72 lab=pclk}
C {lab_pin.sym} 1200 800 0 1 {name=l73 lab=b1_y}
C {asap7/pfet.sym} 1620 750 2 1 {name=b1_up model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1640 750 0 1 {name=l74 lab=vdd}
T {1 fin: output pull-up} 1645 772 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1620 850 0 0 {name=b1_dnc model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1640 850 0 1 {name=l75 lab=vss}
T {1 fin: clock next to output} 1645 872 0 0 0.15 0.15 {}
C {lab_wire.sym} 1640 900 0 0 {name=l76 lab=b1_k}
C {asap7/nfet.sym} 1620 950 0 0 {name=b1_dny model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1640 950 0 1 {name=l77 lab=vss}
T {1 fin: output pull-down} 1645 972 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1940 850 0 0 {name=b1_rst model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1960 850 0 1 {name=l78 lab=vss}
T {1 fin: holds c1 high in reset} 1965 872 0 0 0.15 0.15 {}
C {lab_pin.sym} 1580 850 0 0 {name=l79 lab=pclk}
C {lab_pin.sym} 1900 850 0 0 {name=l80 lab=rs}
C {lab_pin.sym} 2020 800 0 1 {name=l81 lab=c1b}
C {asap7/pfet.sym} 2440 750 2 1 {name=c1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2460 750 0 1 {name=l82 lab=vdd}
T {1 fin: light logic load} 2465 772 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2440 850 0 0 {name=c1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2460 850 0 1 {name=l83 lab=vss}
T {1 fin: light logic load} 2465 872 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 800 0 1 {name=l84 lab=c1}
C {lab_pin.sym} -60 700 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} -60 1300 0 0 {name=l86 lab=vss}
C {asap7/pfet.sym} -20 1550 2 1 {name=s0p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 0 1550 0 1 {name=l87 lab=vdd}
T {1 fin: static level} 5 1572 0 0 0.15 0.15 {}
C {asap7/nfet.sym} -20 1650 0 0 {name=s0n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 0 1650 0 1 {name=l88 lab=vss}
T {1 fin: static level} 5 1672 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 1550 0 0 {name=l89 lab=swallow0}
C {lab_pin.sym} 60 1600 0 1 {name=l90 lab=s0b}
C {asap7/pfet.sym} 360 1550 2 1 {name=s1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 380 1550 0 1 {name=l91 lab=vdd}
T {1 fin: static level} 385 1572 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 360 1650 0 0 {name=s1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 380 1650 0 1 {name=l92 lab=vss}
T {1 fin: static level} 385 1672 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1550 0 0 {name=l93 lab=swallow1}
C {lab_pin.sym} 440 1600 0 1 {name=l94 lab=s1b}
C {asap7/pfet.sym} 740 1550 2 1 {name=mc_p0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 760 1550 0 1 {name=l95 lab=vdd}
T {1 fin: mode settles in two cycles} 765 1572 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1060 1550 2 1 {name=mc_p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1080 1550 0 1 {name=l96 lab=vdd}
T {1 fin: mode settles in two cycles} 1085 1572 0 0 0.15 0.15 {}
C {lab_wire.sym} 760 1600 0 0 {name=l97 lab=mc_u0}
C {asap7/pfet.sym} 740 1650 2 1 {name=mc_p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 760 1650 0 1 {name=l98 lab=vdd}
T {1 fin: mode settles in two cycles} 765 1672 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1060 1650 2 1 {name=mc_p3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1080 1650 0 1 {name=l99 lab=vdd}
T {1 fin: mode settles in two cycles} 1085 1672 0 0 0.15 0.15 {}
C {lab_wire.sym} 760 1700 0 0 {name=l100 lab=mc_u1}
C {asap7/pfet.sym} 740 1750 2 1 {name=mc_p4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 760 1750 0 1 {name=l101 lab=vdd}
T {1 fin: mode settles in two cycles} 765 1772 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1060 1750 2 1 {name=mc_p5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1080 1750 0 1 {name=l102 lab=vdd}
T {1 fin: mode settles in two cycles} 1085 1772 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1380 1750 2 1 {name=mc_p6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 1750 0 1 {name=l103 lab=vdd}
T {1 fin: mode settles in two cycles} 1405 1772 0 0 0.15 0.15 {}
C {lab_wire.sym} 1400 1800 0 0 {name=l104 lab=mc_u2}
C {asap7/pfet.sym} 1380 1850 2 1 {name=mc_p7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 1850 0 1 {name=l105 lab=vdd}
T {1 fin: mode settles in two cycles} 1405 1872 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 740 1950 0 0 {name=mc_n0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 760 1950 0 1 {name=l106 lab=vss}
T {1 fin: mode settles in two cycles} 765 1972 0 0 0.15 0.15 {}
C {lab_wire.sym} 760 2000 0 0 {name=l107 lab=mc_k0}
C {asap7/nfet.sym} 740 2050 0 0 {name=mc_n1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 760 2050 0 1 {name=l108 lab=vss}
T {1 fin: mode settles in two cycles} 765 2072 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1060 1950 0 0 {name=mc_n2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1080 1950 0 1 {name=l109 lab=vss}
T {1 fin: mode settles in two cycles} 1085 1972 0 0 0.15 0.15 {}
C {lab_wire.sym} 1080 2000 0 0 {name=l110 lab=mc_k1}
C {asap7/nfet.sym} 1060 2050 0 0 {name=mc_n3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1080 2050 0 1 {name=l111 lab=vss}
T {1 fin: mode settles in two cycles} 1085 2072 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1380 1950 0 0 {name=mc_n4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 1950 0 1 {name=l112 lab=vss}
T {1 fin: mode settles in two cycles} 1405 1972 0 0 0.15 0.15 {}
C {lab_wire.sym} 1400 2000 0 0 {name=l113 lab=mc_k2}
C {asap7/nfet.sym} 1380 2050 0 0 {name=mc_n5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 2050 0 1 {name=l114 lab=vss}
T {1 fin: mode settles in two cycles} 1405 2072 0 0 0.15 0.15 {}
C {lab_wire.sym} 1400 2100 0 0 {name=l115 lab=mc_k3}
C {asap7/nfet.sym} 1380 2150 0 0 {name=mc_n6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 2150 0 1 {name=l116 lab=vss}
T {1 fin: mode settles in two cycles} 1405 2172 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1700 2150 0 0 {name=mc_n7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1720 2150 0 1 {name=l117 lab=vss}
T {1 fin: mode settles in two cycles} 1725 2172 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 1550 0 0 {name=l118 lab=c1b}
C {lab_pin.sym} 700 1650 0 0 {name=l119 lab=c1}
C {lab_pin.sym} 700 1750 0 0 {name=l120 lab=c0}
C {lab_pin.sym} 700 1950 0 0 {name=l121 lab=c1b}
C {lab_pin.sym} 700 2050 0 0 {name=l122 lab=c0b}
C {lab_pin.sym} 1020 1550 0 0 {name=l123 lab=c0b}
C {lab_pin.sym} 1020 1650 0 0 {name=l124 lab=s1b}
C {lab_pin.sym} 1020 1750 0 0 {name=l125 lab=s0b}
C {lab_pin.sym} 1020 1950 0 0 {name=l126 lab=c1}
C {lab_pin.sym} 1020 2050 0 0 {name=l127 lab=s1b}
C {lab_pin.sym} 1340 1750 0 0 {name=l128 lab=s1b}
C {lab_pin.sym} 1340 1850 0 0 {name=l129 lab=c1}
C {lab_pin.sym} 1340 1950 0 0 {name=l130 lab=c0}
C {lab_pin.sym} 1340 2050 0 0 {name=l131 lab=s0b}
C {lab_pin.sym} 1340 2150 0 0 {name=l132 lab=s1b}
C {lab_pin.sym} 1660 2150 0 0 {name=l133 lab=c1}
C {lab_pin.sym} 1780 1900 0 1 {name=l134 lab=mc}
C {lab_pin.sym} -60 1500 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} -60 2200 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 0 2450 0 0 {name=l137 lab=b0_x}
C {lab_pin.sym} 0 2510 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 200 2450 0 0 {name=l139 lab=b0_a}
C {lab_pin.sym} 200 2510 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 400 2450 0 0 {name=l141 lab=b0_b}
C {lab_pin.sym} 400 2510 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 600 2450 0 0 {name=l143 lab=c0b}
C {lab_pin.sym} 600 2510 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 800 2450 0 0 {name=l145 lab=c1b}
C {lab_pin.sym} 800 2510 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1000 2450 0 0 {name=l147 lab=b0_s}
C {lab_pin.sym} 1000 2510 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 1200 2450 0 0 {name=l149 lab=b0_y}
C {lab_pin.sym} 1200 2510 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1400 2450 0 0 {name=l151 lab=b0_m}
C {lab_pin.sym} 1400 2510 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 1600 2450 0 0 {name=l153 lab=b0_k}
C {lab_pin.sym} 1600 2510 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1800 2450 0 0 {name=l155 lab=b1_x}
C {lab_pin.sym} 1800 2510 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 2000 2450 0 0 {name=l157 lab=b1_a}
C {lab_pin.sym} 2000 2510 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 2200 2450 0 0 {name=l159 lab=b1_b}
C {lab_pin.sym} 2200 2510 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 0 2650 0 0 {name=l161 lab=c1}
C {lab_pin.sym} 0 2710 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 200 2650 0 0 {name=l163 lab=c0}
C {lab_pin.sym} 200 2710 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 400 2650 0 0 {name=l165 lab=b1_e}
C {lab_pin.sym} 400 2710 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 600 2650 0 0 {name=l167 lab=b1_s}
C {lab_pin.sym} 600 2710 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 800 2650 0 0 {name=l169 lab=b1_t}
C {lab_pin.sym} 800 2710 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 1000 2650 0 0 {name=l171 lab=b1_y}
C {lab_pin.sym} 1000 2710 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 1200 2650 0 0 {name=l173 lab=b1_m}
C {lab_pin.sym} 1200 2710 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1400 2650 0 0 {name=l175 lab=b1_k}
C {lab_pin.sym} 1400 2710 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 1600 2650 0 0 {name=l177 lab=s0b}
C {lab_pin.sym} 1600 2710 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 1800 2650 0 0 {name=l179 lab=s1b}
C {lab_pin.sym} 1800 2710 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 2000 2650 0 0 {name=l181 lab=mc}
C {lab_pin.sym} 2000 2710 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 2200 2650 0 0 {name=l183 lab=mc_k0}
C {lab_pin.sym} 2200 2710 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 0 2850 0 0 {name=l185 lab=mc_k1}
C {lab_pin.sym} 0 2910 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 200 2850 0 0 {name=l187 lab=mc_k2}
C {lab_pin.sym} 200 2910 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 400 2850 0 0 {name=l189 lab=mc_k3}
C {lab_pin.sym} 400 2910 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 600 2850 0 0 {name=l191 lab=mc_u0}
C {lab_pin.sym} 600 2910 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 800 2850 0 0 {name=l193 lab=mc_u1}
C {lab_pin.sym} 800 2910 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 1000 2850 0 0 {name=l195 lab=mc_u2}
C {lab_pin.sym} 1000 2910 0 0 {name=l196 lab=vss}
T {wire load on every local net} 0 2400 0 0 0.15 0.15 {}
C {asap7/cap.sym} 0 2480 0 0 {name=Cw_b0_x value="\{cwire*cscale\}"}
C {asap7/cap.sym} 200 2480 0 0 {name=Cw_b0_a value="\{cwire*cscale\}"}
C {asap7/cap.sym} 400 2480 0 0 {name=Cw_b0_b value="\{cwire*cscale\}"}
C {asap7/cap.sym} 600 2480 0 0 {name=Cw_c0b value="\{cwire*cscale\}"}
C {asap7/cap.sym} 800 2480 0 0 {name=Cw_c1b value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1000 2480 0 0 {name=Cw_b0_s value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1200 2480 0 0 {name=Cw_b0_y value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1400 2480 0 0 {name=Cw_b0_m value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1600 2480 0 0 {name=Cw_b0_k value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1800 2480 0 0 {name=Cw_b1_x value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2000 2480 0 0 {name=Cw_b1_a value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2200 2480 0 0 {name=Cw_b1_b value="\{cwire*cscale\}"}
C {asap7/cap.sym} 0 2680 0 0 {name=Cw_c1 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 200 2680 0 0 {name=Cw_c0 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 400 2680 0 0 {name=Cw_b1_e value="\{cwire*cscale\}"}
C {asap7/cap.sym} 600 2680 0 0 {name=Cw_b1_s value="\{cwire*cscale\}"}
C {asap7/cap.sym} 800 2680 0 0 {name=Cw_b1_t value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1000 2680 0 0 {name=Cw_b1_y value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1200 2680 0 0 {name=Cw_b1_m value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1400 2680 0 0 {name=Cw_b1_k value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1600 2680 0 0 {name=Cw_s0b value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1800 2680 0 0 {name=Cw_s1b value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2000 2680 0 0 {name=Cw_mc value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2200 2680 0 0 {name=Cw_mc_k0 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 0 2880 0 0 {name=Cw_mc_k1 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 200 2880 0 0 {name=Cw_mc_k2 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 400 2880 0 0 {name=Cw_mc_k3 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 600 2880 0 0 {name=Cw_mc_u0 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 800 2880 0 0 {name=Cw_mc_u1 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1000 2880 0 0 {name=Cw_mc_u2 value="\{cwire*cscale\}"}
N -60 0 0 0 {}
N -60 50 -40 50 {}
N -60 150 -40 150 {}
N -60 250 -40 250 {}
N -60 350 -40 350 {}
N -60 500 0 500 {}
N -60 700 0 700 {}
N -60 750 -40 750 {}
N -60 850 -40 850 {}
N -60 1050 -40 1050 {}
N -60 1150 -40 1150 {}
N -60 1250 -40 1250 {}
N -60 1300 0 1300 {}
N -60 1500 0 1500 {}
N -60 1550 -40 1550 {}
N -60 2200 0 2200 {}
N -40 1550 -40 1650 {}
N 0 0 0 20 {}
N 0 0 820 0 {}
N 0 80 0 100 {}
N 0 100 0 120 {}
N 0 100 320 100 {}
N 0 180 0 200 {}
N 0 200 0 220 {}
N 0 200 320 200 {}
N 0 280 0 300 {}
N 0 300 0 320 {}
N 0 300 320 300 {}
N 0 380 0 400 {}
N 0 400 0 500 {}
N 0 500 320 500 {}
N 0 700 0 720 {}
N 0 700 320 700 {}
N 0 780 0 800 {}
N 0 800 0 820 {}
N 0 800 320 800 {}
N 0 880 0 900 {}
N 0 900 0 1000 {}
N 0 1000 0 1020 {}
N 0 1000 320 1000 {}
N 0 1080 0 1100 {}
N 0 1100 0 1120 {}
N 0 1100 320 1100 {}
N 0 1180 0 1200 {}
N 0 1200 0 1220 {}
N 0 1280 0 1300 {}
N 0 1300 320 1300 {}
N 0 1500 0 1520 {}
N 0 1500 380 1500 {}
N 0 1580 0 1600 {}
N 0 1600 0 1620 {}
N 0 1600 60 1600 {}
N 0 1680 0 1700 {}
N 0 1700 0 2200 {}
N 0 2200 380 2200 {}
N 260 150 280 150 {}
N 260 350 280 350 {}
N 260 450 280 450 {}
N 260 750 280 750 {}
N 260 850 280 850 {}
N 260 950 280 950 {}
N 260 1150 280 1150 {}
N 260 1250 280 1250 {}
N 320 100 320 120 {}
N 320 180 320 200 {}
N 320 300 320 320 {}
N 320 300 380 300 {}
N 320 380 320 400 {}
N 320 400 320 420 {}
N 320 480 320 500 {}
N 320 500 820 500 {}
N 320 700 320 720 {}
N 320 700 1140 700 {}
N 320 780 320 800 {}
N 320 800 320 820 {}
N 320 880 320 900 {}
N 320 900 320 920 {}
N 320 980 320 1000 {}
N 320 1100 320 1120 {}
N 320 1100 700 1100 {}
N 320 1180 320 1200 {}
N 320 1200 320 1220 {}
N 320 1200 640 1200 {}
N 320 1280 320 1300 {}
N 320 1300 640 1300 {}
N 320 1550 340 1550 {}
N 340 1550 340 1650 {}
N 380 300 720 300 {}
N 380 1500 380 1520 {}
N 380 1500 760 1500 {}
N 380 1580 380 1600 {}
N 380 1600 380 1620 {}
N 380 1600 440 1600 {}
N 380 1680 380 1700 {}
N 380 1700 380 2200 {}
N 380 2200 760 2200 {}
N 580 1250 600 1250 {}
N 640 1200 640 1220 {}
N 640 1280 640 1300 {}
N 640 1300 1140 1300 {}
N 700 1100 1040 1100 {}
N 700 1550 720 1550 {}
N 700 1650 720 1650 {}
N 700 1750 720 1750 {}
N 700 1950 720 1950 {}
N 700 2050 720 2050 {}
N 720 150 720 300 {}
N 720 150 780 150 {}
N 760 50 780 50 {}
N 760 250 780 250 {}
N 760 1500 760 1520 {}
N 760 1500 1080 1500 {}
N 760 1580 760 1600 {}
N 760 1600 760 1620 {}
N 760 1600 1080 1600 {}
N 760 1680 760 1700 {}
N 760 1700 760 1720 {}
N 760 1700 1080 1700 {}
N 760 1780 760 1800 {}
N 760 1800 760 1900 {}
N 760 1900 760 1920 {}
N 760 1900 1080 1900 {}
N 760 1980 760 2000 {}
N 760 2000 760 2020 {}
N 760 2080 760 2100 {}
N 760 2100 760 2200 {}
N 760 2200 1080 2200 {}
N 820 0 820 20 {}
N 820 0 1320 0 {}
N 820 80 820 100 {}
N 820 100 820 120 {}
N 820 100 880 100 {}
N 820 180 820 200 {}
N 820 200 820 220 {}
N 820 280 820 300 {}
N 820 300 820 500 {}
N 820 500 1320 500 {}
N 880 100 1220 100 {}
N 1020 1550 1040 1550 {}
N 1020 1650 1040 1650 {}
N 1020 1750 1040 1750 {}
N 1020 1950 1040 1950 {}
N 1020 2050 1040 2050 {}
N 1040 850 1040 1100 {}
N 1040 850 1100 850 {}
N 1080 750 1100 750 {}
N 1080 950 1100 950 {}
N 1080 1500 1080 1520 {}
N 1080 1500 1720 1500 {}
N 1080 1580 1080 1600 {}
N 1080 1600 1080 1620 {}
N 1080 1680 1080 1700 {}
N 1080 1700 1080 1720 {}
N 1080 1700 1400 1700 {}
N 1080 1780 1080 1800 {}
N 1080 1800 1080 1900 {}
N 1080 1900 1080 1920 {}
N 1080 1900 1400 1900 {}
N 1080 1980 1080 2000 {}
N 1080 2000 1080 2020 {}
N 1080 2080 1080 2100 {}
N 1080 2100 1080 2200 {}
N 1080 2200 1400 2200 {}
N 1140 700 1140 720 {}
N 1140 700 1640 700 {}
N 1140 780 1140 800 {}
N 1140 800 1140 820 {}
N 1140 800 1200 800 {}
N 1140 880 1140 900 {}
N 1140 900 1140 920 {}
N 1140 980 1140 1000 {}
N 1140 1000 1140 1300 {}
N 1140 1300 1640 1300 {}
N 1200 800 1540 800 {}
N 1220 50 1220 100 {}
N 1220 50 1280 50 {}
N 1220 100 1220 250 {}
N 1220 250 1280 250 {}
N 1260 150 1280 150 {}
N 1320 0 1320 20 {}
N 1320 0 1640 0 {}
N 1320 80 1320 100 {}
N 1320 100 1320 120 {}
N 1320 100 1640 100 {}
N 1320 180 1320 200 {}
N 1320 200 1320 220 {}
N 1320 280 1320 300 {}
N 1320 300 1320 500 {}
N 1320 500 2140 500 {}
N 1340 1750 1360 1750 {}
N 1340 1850 1360 1850 {}
N 1340 1950 1360 1950 {}
N 1340 2050 1360 2050 {}
N 1340 2150 1360 2150 {}
N 1400 1700 1400 1720 {}
N 1400 1780 1400 1800 {}
N 1400 1800 1400 1820 {}
N 1400 1880 1400 1900 {}
N 1400 1900 1400 1920 {}
N 1400 1900 1780 1900 {}
N 1400 1980 1400 2000 {}
N 1400 2000 1400 2020 {}
N 1400 2080 1400 2100 {}
N 1400 2100 1400 2120 {}
N 1400 2100 1720 2100 {}
N 1400 2180 1400 2200 {}
N 1400 2200 1720 2200 {}
N 1540 750 1540 800 {}
N 1540 750 1600 750 {}
N 1540 800 1540 950 {}
N 1540 950 1600 950 {}
N 1580 50 1600 50 {}
N 1580 850 1600 850 {}
N 1640 0 1640 20 {}
N 1640 0 2140 0 {}
N 1640 80 1640 100 {}
N 1640 100 1700 100 {}
N 1640 700 1640 720 {}
N 1640 700 2460 700 {}
N 1640 780 1640 800 {}
N 1640 800 1640 820 {}
N 1640 800 1960 800 {}
N 1640 880 1640 900 {}
N 1640 900 1640 920 {}
N 1640 980 1640 1000 {}
N 1640 1000 1640 1300 {}
N 1640 1000 1960 1000 {}
N 1640 1300 2460 1300 {}
N 1660 2150 1680 2150 {}
N 1700 100 2040 100 {}
N 1720 2100 1720 2120 {}
N 1720 2180 1720 2200 {}
N 1900 850 1920 850 {}
N 1960 800 1960 820 {}
N 1960 800 2020 800 {}
N 1960 880 1960 900 {}
N 1960 900 1960 1000 {}
N 2020 800 2360 800 {}
N 2040 50 2040 100 {}
N 2040 50 2100 50 {}
N 2040 100 2040 150 {}
N 2040 150 2100 150 {}
N 2140 0 2140 20 {}
N 2140 80 2140 100 {}
N 2140 100 2140 120 {}
N 2140 100 2200 100 {}
N 2140 180 2140 200 {}
N 2140 200 2140 500 {}
N 2360 750 2360 800 {}
N 2360 750 2420 750 {}
N 2360 800 2360 850 {}
N 2360 850 2420 850 {}
N 2460 700 2460 720 {}
N 2460 780 2460 800 {}
N 2460 800 2460 820 {}
N 2460 800 2520 800 {}
N 2460 880 2460 900 {}
N 2460 900 2460 1300 {}
