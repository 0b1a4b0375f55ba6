v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 40 0 0 {name=p2 lab=fb}
C {opin.sym} -600 80 0 0 {name=p3 lab=up}
C {opin.sym} -600 120 0 0 {name=p4 lab=upb}
C {opin.sym} -600 160 0 0 {name=p5 lab=dn}
C {opin.sym} -600 200 0 0 {name=p6 lab=dnb}
C {iopin.sym} -600 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 280 0 0 {name=p8 lab=vss}
C {asap7/pfet.sym} -20 50 2 1 {name=u_pre1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 0 50 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -40 50 0 0 {name=l2 lab=ref}
N 0 0 0 20 {}
N 0 80 0 100 {}
T {2 fins: arms x while clock is low} 25 38 0 0 0.15 0.15 {}
C {asap7/pfet.sym} -20 150 2 1 {name=u_pre2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 0 150 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -40 150 0 0 {name=l4 lab=rst}
N 0 100 0 120 {}
N 0 180 0 200 {}
T {2 fins: series with arm device} 25 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} -20 250 0 0 {name=u_clr model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 0 250 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -40 250 0 0 {name=l6 lab=rst}
N 0 200 0 220 {}
N 0 280 0 300 {}
T {2 fins: reset disarms x} 25 238 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 0 100 0 1 {name=l8 lab=ux1}
C {lab_pin.sym} 0 200 0 1 {name=l9 lab=ux}
C {lab_pin.sym} 0 300 0 1 {name=l10 lab=vss}
C {asap7/pfet.sym} 380 50 2 1 {name=u_set model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 400 50 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 360 50 0 0 {name=l12 lab=rstb}
N 400 0 400 20 {}
N 400 80 400 100 {}
T {2 fins: reset returns b high} 425 38 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 380 150 0 0 {name=u_eval1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 400 150 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 360 150 0 0 {name=l14 lab=ux}
N 400 100 400 120 {}
N 400 180 400 200 {}
T {4 fins: stacked pull-down of b} 425 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 380 250 0 0 {name=u_eval2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 400 250 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 360 250 0 0 {name=l16 lab=ref}
N 400 200 400 220 {}
N 400 280 400 300 {}
T {4 fins: clock edge sets the output} 425 238 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 0 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 400 100 0 1 {name=l18 lab=ub}
C {lab_pin.sym} 400 200 0 1 {name=l19 lab=ub1}
C {lab_pin.sym} 400 300 0 1 {name=l20 lab=vss}
C {asap7/pfet.sym} 780 50 2 1 {name=u_keep model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 50 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 760 50 0 0 {name=l22 lab=u1}
N 800 0 800 20 {}
N 800 80 800 100 {}
T {1 fin: holds b high, loses to the stack} 825 38 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 800 100 0 1 {name=l24 lab=ub}
N 400 100 800 100 {}
C {asap7/pfet.sym} 1180 50 2 1 {name=u_buf1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1200 50 0 1 {name=l25 lab=vdd}
N 1200 0 1200 20 {}
N 1200 80 1200 100 {}
T {2 fins: light load on b} 1225 38 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1180 150 0 0 {name=u_buf1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1200 150 0 1 {name=l26 lab=vss}
N 1200 100 1200 120 {}
N 1200 180 1200 200 {}
C {lab_pin.sym} 1200 0 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1200 100 0 1 {name=l28 lab=u1}
C {lab_pin.sym} 1200 200 0 1 {name=l29 lab=vss}
N 1160 50 1160 100 {}
N 1160 100 1160 150 {}
N 1160 100 1120 100 {}
N 800 100 1120 100 {}
C {asap7/pfet.sym} 1480 50 2 1 {name=u_buf2p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1500 50 0 1 {name=l30 lab=vdd}
N 1500 0 1500 20 {}
N 1500 80 1500 100 {}
T {4 fins: taper} 1525 38 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1480 150 0 0 {name=u_buf2n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1500 150 0 1 {name=l31 lab=vss}
N 1500 100 1500 120 {}
N 1500 180 1500 200 {}
C {lab_pin.sym} 1500 0 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1500 100 0 1 {name=l33 lab=u2}
C {lab_pin.sym} 1500 200 0 1 {name=l34 lab=vss}
N 1460 50 1460 100 {}
N 1460 100 1460 150 {}
N 1460 100 1420 100 {}
N 1200 100 1420 100 {}
C {asap7/pfet.sym} 1780 50 2 1 {name=u_drvp model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1800 50 0 1 {name=l35 lab=vdd}
N 1800 0 1800 20 {}
N 1800 80 1800 100 {}
T {12 fins: drives 64 switch fins} 1825 38 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 150 0 0 {name=u_drvn model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1800 150 0 1 {name=l36 lab=vss}
N 1800 100 1800 120 {}
N 1800 180 1800 200 {}
C {lab_pin.sym} 1800 0 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1800 100 0 1 {name=l38 lab=up}
C {lab_pin.sym} 1800 200 0 1 {name=l39 lab=vss}
N 1760 50 1760 100 {}
N 1760 100 1760 150 {}
N 1760 100 1720 100 {}
N 1500 100 1720 100 {}
C {asap7/pfet.sym} 1180 350 2 1 {name=u_bufbp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1200 350 0 1 {name=l40 lab=vdd}
N 1200 300 1200 320 {}
N 1200 380 1200 400 {}
T {2 fins: slow enough to meet the up edge} 1225 338 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1180 450 0 0 {name=u_bufbn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1200 450 0 1 {name=l41 lab=vss}
N 1200 400 1200 420 {}
N 1200 480 1200 500 {}
C {lab_pin.sym} 1200 300 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1200 400 0 1 {name=l43 lab=u3}
C {lab_pin.sym} 1200 500 0 1 {name=l44 lab=vss}
N 1160 350 1160 400 {}
N 1160 400 1160 450 {}
N 1160 400 1120 400 {}
N 1120 100 1120 400 {}
C {asap7/pfet.sym} 1480 350 2 1 {name=u_drvbp model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1500 350 0 1 {name=l45 lab=vdd}
N 1500 300 1500 320 {}
N 1500 380 1500 400 {}
T {12 fins: drives 64 switch fins} 1525 338 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1480 450 0 0 {name=u_drvbn model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1500 450 0 1 {name=l46 lab=vss}
N 1500 400 1500 420 {}
N 1500 480 1500 500 {}
C {lab_pin.sym} 1500 300 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1500 400 0 1 {name=l48 lab=upb}
C {lab_pin.sym} 1500 500 0 1 {name=l49 lab=vss}
N 1460 350 1460 400 {}
N 1460 400 1460 450 {}
N 1460 400 1420 400 {}
N 1200 400 1420 400 {}
C {asap7/pfet.sym} -20 750 2 1 {name=d_pre1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 0 750 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} -40 750 0 0 {name=l51 lab=fb}
N 0 700 0 720 {}
N 0 780 0 800 {}
T {2 fins: arms x while clock is low} 25 738 0 0 0.15 0.15 {}
C {asap7/pfet.sym} -20 850 2 1 {name=d_pre2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 0 850 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} -40 850 0 0 {name=l53 lab=rst}
N 0 800 0 820 {}
N 0 880 0 900 {}
T {2 fins: series with arm device} 25 838 0 0 0.15 0.15 {}
C {asap7/nfet.sym} -20 950 0 0 {name=d_clr model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 0 950 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -40 950 0 0 {name=l55 lab=rst}
N 0 900 0 920 {}
N 0 980 0 1000 {}
T {2 fins: reset disarms x} 25 938 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 700 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 0 800 0 1 {name=l57 lab=dx1}
C {lab_pin.sym} 0 900 0 1 {name=l58 lab=dx}
C {lab_pin.sym} 0 1000 0 1 {name=l59 lab=vss}
C {asap7/pfet.sym} 380 750 2 1 {name=d_set model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 400 750 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 360 750 0 0 {name=l61 lab=rstb}
N 400 700 400 720 {}
N 400 780 400 800 {}
T {2 fins: reset returns b high} 425 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 380 850 0 0 {name=d_eval1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 400 850 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 360 850 0 0 {name=l63 lab=dx}
N 400 800 400 820 {}
N 400 880 400 900 {}
T {4 fins: stacked pull-down of b} 425 838 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 380 950 0 0 {name=d_eval2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 400 950 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 360 950 0 0 {name=l65 lab=fb}
N 400 900 400 920 {}
N 400 980 400 1000 {}
T {4 fins: clock edge sets the output} 425 938 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 700 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 400 800 0 1 {name=l67 lab=db}
C {lab_pin.sym} 400 900 0 1 {name=l68 lab=db1}
C {lab_pin.sym} 400 1000 0 1 {name=l69 lab=vss}
C {asap7/pfet.sym} 780 750 2 1 {name=d_keep model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 750 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 760 750 0 0 {name=l71 lab=d1}
N 800 700 800 720 {}
N 800 780 800 800 {}
T {1 fin: holds b high, loses to the stack} 825 738 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 700 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 800 800 0 1 {name=l73 lab=db}
N 400 800 800 800 {}
C {asap7/pfet.sym} 1180 750 2 1 {name=d_buf1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1200 750 0 1 {name=l74 lab=vdd}
N 1200 700 1200 720 {}
N 1200 780 1200 800 {}
T {2 fins: light load on b} 1225 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1180 850 0 0 {name=d_buf1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1200 850 0 1 {name=l75 lab=vss}
N 1200 800 1200 820 {}
N 1200 880 1200 900 {}
C {lab_pin.sym} 1200 700 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1200 800 0 1 {name=l77 lab=d1}
C {lab_pin.sym} 1200 900 0 1 {name=l78 lab=vss}
N 1160 750 1160 800 {}
N 1160 800 1160 850 {}
N 1160 800 1120 800 {}
N 800 800 1120 800 {}
C {asap7/pfet.sym} 1480 750 2 1 {name=d_buf2p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1500 750 0 1 {name=l79 lab=vdd}
N 1500 700 1500 720 {}
N 1500 780 1500 800 {}
T {4 fins: taper} 1525 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1480 850 0 0 {name=d_buf2n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1500 850 0 1 {name=l80 lab=vss}
N 1500 800 1500 820 {}
N 1500 880 1500 900 {}
C {lab_pin.sym} 1500 700 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1500 800 0 1 {name=l82 lab=d2}
C {lab_pin.sym} 1500 900 0 1 {name=l83 lab=vss}
N 1460 750 1460 800 {}
N 1460 800 1460 850 {}
N 1460 800 1420 800 {}
N 1200 800 1420 800 {}
C {asap7/pfet.sym} 1780 750 2 1 {name=d_drvp model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1800 750 0 1 {name=l84 lab=vdd}
N 1800 700 1800 720 {}
N 1800 780 1800 800 {}
T {12 fins: drives 64 switch fins} 1825 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 850 0 0 {name=d_drvn model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1800 850 0 1 {name=l85 lab=vss}
N 1800 800 1800 820 {}
N 1800 880 1800 900 {}
C {lab_pin.sym} 1800 700 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1800 800 0 1 {name=l87 lab=dn}
C {lab_pin.sym} 1800 900 0 1 {name=l88 lab=vss}
N 1760 750 1760 800 {}
N 1760 800 1760 850 {}
N 1760 800 1720 800 {}
N 1500 800 1720 800 {}
C {asap7/pfet.sym} 1180 1050 2 1 {name=d_bufbp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1200 1050 0 1 {name=l89 lab=vdd}
N 1200 1000 1200 1020 {}
N 1200 1080 1200 1100 {}
T {2 fins: slow enough to meet the up edge} 1225 1038 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1180 1150 0 0 {name=d_bufbn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1200 1150 0 1 {name=l90 lab=vss}
N 1200 1100 1200 1120 {}
N 1200 1180 1200 1200 {}
C {lab_pin.sym} 1200 1000 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1200 1100 0 1 {name=l92 lab=d3}
C {lab_pin.sym} 1200 1200 0 1 {name=l93 lab=vss}
N 1160 1050 1160 1100 {}
N 1160 1100 1160 1150 {}
N 1160 1100 1120 1100 {}
N 1120 800 1120 1100 {}
C {asap7/pfet.sym} 1480 1050 2 1 {name=d_drvbp model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1500 1050 0 1 {name=l94 lab=vdd}
N 1500 1000 1500 1020 {}
N 1500 1080 1500 1100 {}
T {12 fins: drives 64 switch fins} 1525 1038 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1480 1150 0 0 {name=d_drvbn model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1500 1150 0 1 {name=l95 lab=vss}
N 1500 1100 1500 1120 {}
N 1500 1180 1500 1200 {}
C {lab_pin.sym} 1500 1000 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1500 1100 0 1 {name=l97 lab=dnb}
C {lab_pin.sym} 1500 1200 0 1 {name=l98 lab=vss}
N 1460 1050 1460 1100 {}
N 1460 1100 1460 1150 {}
N 1460 1100 1420 1100 {}
N 1200 1100 1420 1100 {}
C {asap7/pfet.sym} 2280 50 2 1 {name=and_p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2300 50 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2260 50 0 0 {name=l100 lab=up}
N 2300 0 2300 20 {}
N 2300 80 2300 100 {}
T {2 fins: reset nand} 2325 38 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2280 150 0 0 {name=and_n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2300 150 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2260 150 0 0 {name=l102 lab=up}
N 2300 100 2300 120 {}
N 2300 180 2300 200 {}
T {2 fins: reset nand} 2325 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2280 250 0 0 {name=and_n2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2300 250 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2260 250 0 0 {name=l104 lab=dn}
N 2300 200 2300 220 {}
N 2300 280 2300 300 {}
T {2 fins: reset nand} 2325 238 0 0 0.15 0.15 {}
C {lab_pin.sym} 2300 0 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2300 100 0 1 {name=l106 lab=both}
C {lab_pin.sym} 2300 200 0 1 {name=l107 lab=and1}
C {lab_pin.sym} 2300 300 0 1 {name=l108 lab=vss}
C {asap7/pfet.sym} 2580 50 2 1 {name=and_p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2600 50 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2560 50 0 0 {name=l110 lab=dn}
N 2600 0 2600 20 {}
N 2600 80 2600 100 {}
T {2 fins: reset nand} 2625 38 0 0 0.15 0.15 {}
C {lab_pin.sym} 2600 0 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2600 100 0 1 {name=l112 lab=both}
N 2300 100 2600 100 {}
C {asap7/pfet.sym} 2280 750 2 1 {name=delay1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2300 750 0 1 {name=l113 lab=vdd}
N 2300 700 2300 720 {}
N 2300 780 2300 800 {}
T {1 fin: sets the reset pulse width} 2325 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2280 850 0 0 {name=delay1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2300 850 0 1 {name=l114 lab=vss}
N 2300 800 2300 820 {}
N 2300 880 2300 900 {}
C {lab_pin.sym} 2300 700 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2300 800 0 1 {name=l116 lab=delay1}
C {lab_pin.sym} 2300 900 0 1 {name=l117 lab=vss}
N 2260 750 2260 800 {}
N 2260 800 2260 850 {}
N 2260 800 2220 800 {}
C {lab_pin.sym} 2220 800 0 0 {name=l118 lab=both}
C {asap7/pfet.sym} 2530 750 2 1 {name=delay2p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2550 750 0 1 {name=l119 lab=vdd}
N 2550 700 2550 720 {}
N 2550 780 2550 800 {}
T {1 fin: sets the reset pulse width} 2575 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2530 850 0 0 {name=delay2n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2550 850 0 1 {name=l120 lab=vss}
N 2550 800 2550 820 {}
N 2550 880 2550 900 {}
C {lab_pin.sym} 2550 700 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2550 800 0 1 {name=l122 lab=delay2}
C {lab_pin.sym} 2550 900 0 1 {name=l123 lab=vss}
N 2510 750 2510 800 {}
N 2510 800 2510 850 {}
N 2510 800 2470 800 {}
N 2300 800 2470 800 {}
C {asap7/pfet.sym} 2780 750 2 1 {name=delay3p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2800 750 0 1 {name=l124 lab=vdd}
N 2800 700 2800 720 {}
N 2800 780 2800 800 {}
T {1 fin: sets the reset pulse width} 2825 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2780 850 0 0 {name=delay3n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2800 850 0 1 {name=l125 lab=vss}
N 2800 800 2800 820 {}
N 2800 880 2800 900 {}
C {lab_pin.sym} 2800 700 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 2800 800 0 1 {name=l127 lab=delay3}
C {lab_pin.sym} 2800 900 0 1 {name=l128 lab=vss}
N 2760 750 2760 800 {}
N 2760 800 2760 850 {}
N 2760 800 2720 800 {}
N 2550 800 2720 800 {}
C {asap7/pfet.sym} 3030 750 2 1 {name=delay4p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3050 750 0 1 {name=l129 lab=vdd}
N 3050 700 3050 720 {}
N 3050 780 3050 800 {}
T {1 fin: sets the reset pulse width} 3075 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3030 850 0 0 {name=delay4n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3050 850 0 1 {name=l130 lab=vss}
N 3050 800 3050 820 {}
N 3050 880 3050 900 {}
C {lab_pin.sym} 3050 700 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 3050 800 0 1 {name=l132 lab=delay4}
C {lab_pin.sym} 3050 900 0 1 {name=l133 lab=vss}
N 3010 750 3010 800 {}
N 3010 800 3010 850 {}
N 3010 800 2970 800 {}
N 2800 800 2970 800 {}
C {asap7/pfet.sym} 3280 750 2 1 {name=delay5p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3300 750 0 1 {name=l134 lab=vdd}
N 3300 700 3300 720 {}
N 3300 780 3300 800 {}
T {1 fin: sets the reset pulse width} 3325 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3280 850 0 0 {name=delay5n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3300 850 0 1 {name=l135 lab=vss}
N 3300 800 3300 820 {}
N 3300 880 3300 900 {}
C {lab_pin.sym} 3300 700 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 3300 800 0 1 {name=l137 lab=delay5}
C {lab_pin.sym} 3300 900 0 1 {name=l138 lab=vss}
N 3260 750 3260 800 {}
N 3260 800 3260 850 {}
N 3260 800 3220 800 {}
N 3050 800 3220 800 {}
C {asap7/pfet.sym} 3530 750 2 1 {name=delay6p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3550 750 0 1 {name=l139 lab=vdd}
N 3550 700 3550 720 {}
N 3550 780 3550 800 {}
T {1 fin: sets the reset pulse width} 3575 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3530 850 0 0 {name=delay6n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3550 850 0 1 {name=l140 lab=vss}
N 3550 800 3550 820 {}
N 3550 880 3550 900 {}
C {lab_pin.sym} 3550 700 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 3550 800 0 1 {name=l142 lab=delay6}
C {lab_pin.sym} 3550 900 0 1 {name=l143 lab=vss}
N 3510 750 3510 800 {}
N 3510 800 3510 850 {}
N 3510 800 3470 800 {}
N 3300 800 3470 800 {}
C {asap7/pfet.sym} 3780 750 2 1 {name=delay7p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3800 750 0 1 {name=l144 lab=vdd}
N 3800 700 3800 720 {}
N 3800 780 3800 800 {}
T {1 fin: sets the reset pulse width} 3825 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3780 850 0 0 {name=delay7n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3800 850 0 1 {name=l145 lab=vss}
N 3800 800 3800 820 {}
N 3800 880 3800 900 {}
C {lab_pin.sym} 3800 700 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 3800 800 0 1 {name=l147 lab=rst}
C {lab_pin.sym} 3800 900 0 1 {name=l148 lab=vss}
N 3760 750 3760 800 {}
N 3760 800 3760 850 {}
N 3760 800 3720 800 {}
N 3550 800 3720 800 {}
C {asap7/pfet.sym} 4030 750 2 1 {name=rstbp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4050 750 0 1 {name=l149 lab=vdd}
N 4050 700 4050 720 {}
N 4050 780 4050 800 {}
T {2 fins: drives both set devices} 4075 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4030 850 0 0 {name=rstbn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4050 850 0 1 {name=l150 lab=vss}
N 4050 800 4050 820 {}
N 4050 880 4050 900 {}
C {lab_pin.sym} 4050 700 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 4050 800 0 1 {name=l152 lab=rstb}
C {lab_pin.sym} 4050 900 0 1 {name=l153 lab=vss}
N 4010 750 4010 800 {}
N 4010 800 4010 850 {}
N 4010 800 3970 800 {}
N 3800 800 3970 800 {}
C {asap7/cap.sym} 0 1500 0 0 {name=Cw_ux1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1470 0 0 {name=l154 lab=ux1}
C {lab_pin.sym} 0 1530 0 0 {name=l155 lab=vss}
C {asap7/cap.sym} 120 1500 0 0 {name=Cw_ux value="\{cwire*cscale\}"}
C {lab_pin.sym} 120 1470 0 0 {name=l156 lab=ux}
C {lab_pin.sym} 120 1530 0 0 {name=l157 lab=vss}
C {asap7/cap.sym} 240 1500 0 0 {name=Cw_rst value="\{cwire*cscale\}"}
C {lab_pin.sym} 240 1470 0 0 {name=l158 lab=rst}
C {lab_pin.sym} 240 1530 0 0 {name=l159 lab=vss}
C {asap7/cap.sym} 360 1500 0 0 {name=Cw_ub value="\{cwire*cscale\}"}
C {lab_pin.sym} 360 1470 0 0 {name=l160 lab=ub}
C {lab_pin.sym} 360 1530 0 0 {name=l161 lab=vss}
C {asap7/cap.sym} 480 1500 0 0 {name=Cw_ub1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 480 1470 0 0 {name=l162 lab=ub1}
C {lab_pin.sym} 480 1530 0 0 {name=l163 lab=vss}
C {asap7/cap.sym} 600 1500 0 0 {name=Cw_rstb value="\{cwire*cscale\}"}
C {lab_pin.sym} 600 1470 0 0 {name=l164 lab=rstb}
C {lab_pin.sym} 600 1530 0 0 {name=l165 lab=vss}
C {asap7/cap.sym} 720 1500 0 0 {name=Cw_u1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 720 1470 0 0 {name=l166 lab=u1}
C {lab_pin.sym} 720 1530 0 0 {name=l167 lab=vss}
C {asap7/cap.sym} 840 1500 0 0 {name=Cw_u2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 840 1470 0 0 {name=l168 lab=u2}
C {lab_pin.sym} 840 1530 0 0 {name=l169 lab=vss}
C {asap7/cap.sym} 960 1500 0 0 {name=Cw_up value="\{cwire*cscale\}"}
C {lab_pin.sym} 960 1470 0 0 {name=l170 lab=up}
C {lab_pin.sym} 960 1530 0 0 {name=l171 lab=vss}
C {asap7/cap.sym} 1080 1500 0 0 {name=Cw_u3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1080 1470 0 0 {name=l172 lab=u3}
C {lab_pin.sym} 1080 1530 0 0 {name=l173 lab=vss}
C {asap7/cap.sym} 0 1640 0 0 {name=Cw_upb value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1610 0 0 {name=l174 lab=upb}
C {lab_pin.sym} 0 1670 0 0 {name=l175 lab=vss}
C {asap7/cap.sym} 120 1640 0 0 {name=Cw_dx1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 120 1610 0 0 {name=l176 lab=dx1}
C {lab_pin.sym} 120 1670 0 0 {name=l177 lab=vss}
C {asap7/cap.sym} 240 1640 0 0 {name=Cw_dx value="\{cwire*cscale\}"}
C {lab_pin.sym} 240 1610 0 0 {name=l178 lab=dx}
C {lab_pin.sym} 240 1670 0 0 {name=l179 lab=vss}
C {asap7/cap.sym} 360 1640 0 0 {name=Cw_db value="\{cwire*cscale\}"}
C {lab_pin.sym} 360 1610 0 0 {name=l180 lab=db}
C {lab_pin.sym} 360 1670 0 0 {name=l181 lab=vss}
C {asap7/cap.sym} 480 1640 0 0 {name=Cw_db1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 480 1610 0 0 {name=l182 lab=db1}
C {lab_pin.sym} 480 1670 0 0 {name=l183 lab=vss}
C {asap7/cap.sym} 600 1640 0 0 {name=Cw_d1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 600 1610 0 0 {name=l184 lab=d1}
C {lab_pin.sym} 600 1670 0 0 {name=l185 lab=vss}
C {asap7/cap.sym} 720 1640 0 0 {name=Cw_d2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 720 1610 0 0 {name=l186 lab=d2}
C {lab_pin.sym} 720 1670 0 0 {name=l187 lab=vss}
C {asap7/cap.sym} 840 1640 0 0 {name=Cw_dn value="\{cwire*cscale\}"}
C {lab_pin.sym} 840 1610 0 0 {name=l188 lab=dn}
C {lab_pin.sym} 840 1670 0 0 {name=l189 lab=vss}
C {asap7/cap.sym} 960 1640 0 0 {name=Cw_d3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 960 1610 0 0 {name=l190 lab=d3}
C {lab_pin.sym} 960 1670 0 0 {name=l191 lab=vss}
C {asap7/cap.sym} 1080 1640 0 0 {name=Cw_dnb value="\{cwire*cscale\}"}
C {lab_pin.sym} 1080 1610 0 0 {name=l192 lab=dnb}
C {lab_pin.sym} 1080 1670 0 0 {name=l193 lab=vss}
C {asap7/cap.sym} 0 1780 0 0 {name=Cw_both value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1750 0 0 {name=l194 lab=both}
C {lab_pin.sym} 0 1810 0 0 {name=l195 lab=vss}
C {asap7/cap.sym} 120 1780 0 0 {name=Cw_and1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 120 1750 0 0 {name=l196 lab=and1}
C {lab_pin.sym} 120 1810 0 0 {name=l197 lab=vss}
C {asap7/cap.sym} 240 1780 0 0 {name=Cw_delay1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 240 1750 0 0 {name=l198 lab=delay1}
C {lab_pin.sym} 240 1810 0 0 {name=l199 lab=vss}
C {asap7/cap.sym} 360 1780 0 0 {name=Cw_delay2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 360 1750 0 0 {name=l200 lab=delay2}
C {lab_pin.sym} 360 1810 0 0 {name=l201 lab=vss}
C {asap7/cap.sym} 480 1780 0 0 {name=Cw_delay3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 480 1750 0 0 {name=l202 lab=delay3}
C {lab_pin.sym} 480 1810 0 0 {name=l203 lab=vss}
C {asap7/cap.sym} 600 1780 0 0 {name=Cw_delay4 value="\{cwire*cscale\}"}
C {lab_pin.sym} 600 1750 0 0 {name=l204 lab=delay4}
C {lab_pin.sym} 600 1810 0 0 {name=l205 lab=vss}
C {asap7/cap.sym} 720 1780 0 0 {name=Cw_delay5 value="\{cwire*cscale\}"}
C {lab_pin.sym} 720 1750 0 0 {name=l206 lab=delay5}
C {lab_pin.sym} 720 1810 0 0 {name=l207 lab=vss}
C {asap7/cap.sym} 840 1780 0 0 {name=Cw_delay6 value="\{cwire*cscale\}"}
C {lab_pin.sym} 840 1750 0 0 {name=l208 lab=delay6}
C {lab_pin.sym} 840 1810 0 0 {name=l209 lab=vss}
