v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ph}
C {ipin.sym} -400 40 0 0 {name=p2 lab=code0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=code1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=code2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=code3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=code4}
C {opin.sym} -400 240 0 0 {name=p7 lab=tap}
C {opin.sym} -400 280 0 0 {name=p8 lab=clkb}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=inp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ph}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {4 fins: with inn, input threshold near the ring mid swing} 25 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 0 0 0 {name=inn model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ph}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {6 fins: threshold near the ring mid swing centres the mid code} 345 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 640 0 0 0 {name=a1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=n2}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {2 fins: rising-edge delay and its mismatch} 665 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 0 0 0 {name=a1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {2 fins: matches a1p} 985 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1280 0 0 0 {name=a2p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=tap}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
T {2 fins: drives a3 and the divider input} 1305 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 0 0 0 {name=a2n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=tap}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {2 fins: drives a3 and the divider input} 1625 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1920 0 0 0 {name=a3p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=a}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=tap}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vdd}
T {2 fins: late rising a holds the merge margin} 1945 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2240 0 0 0 {name=a3n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=a}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=tap}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vss}
T {2 fins: matches a3p} 2265 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 240 0 0 {name=y0p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 210 0 0 {name=l33 lab=y1}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=n1}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l36 lab=vdd}
T {1 fin: slow y1 rise delays y rise} 25 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 240 0 0 {name=y0n model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 340 210 0 0 {name=l37 lab=y1}
C {lab_pin.sym} 300 240 0 0 {name=l38 lab=n1}
C {lab_pin.sym} 340 270 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 240 0 0 {name=l40 lab=vss}
T {8 fins: fast y1 fall shortens the falling path} 345 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 640 240 0 0 {name=y1p model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 660 210 0 0 {name=l41 lab=y2}
C {lab_pin.sym} 620 240 0 0 {name=l42 lab=y1}
C {lab_pin.sym} 660 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 660 240 0 0 {name=l44 lab=vdd}
T {3 fins: sets trim step with the varactors} 665 280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 240 0 0 {name=y1n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 980 210 0 0 {name=l45 lab=y2}
C {lab_pin.sym} 940 240 0 0 {name=l46 lab=y1}
C {lab_pin.sym} 980 270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 980 240 0 0 {name=l48 lab=vss}
T {3 fins: y2 settles before next rise} 985 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1280 240 0 0 {name=var0 model=pmos_lvt l=20n nfin=7}
C {lab_pin.sym} 1300 210 0 0 {name=l49 lab=code0}
C {lab_pin.sym} 1260 240 0 0 {name=l50 lab=y2}
C {lab_pin.sym} 1300 270 0 0 {name=l51 lab=code0}
C {lab_pin.sym} 1300 240 0 0 {name=l52 lab=vdd}
T {7 fins: binary varactor, inverted below 0.45 v when code0 is high} 1305 280 0 0 0.15 0.15 {}
C {asap7/cap.sym} 1600 240 0 0 {name=Cdec0 value="\{10f*cscale\}"}
C {lab_pin.sym} 1600 210 0 0 {name=l53 lab=code0}
C {lab_pin.sym} 1600 270 0 0 {name=l54 lab=vss}
T {holds code line against varactor kickback} 1615 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1920 240 0 0 {name=var1 model=pmos_lvt l=20n nfin=14}
C {lab_pin.sym} 1940 210 0 0 {name=l55 lab=code1}
C {lab_pin.sym} 1900 240 0 0 {name=l56 lab=y2}
C {lab_pin.sym} 1940 270 0 0 {name=l57 lab=code1}
C {lab_pin.sym} 1940 240 0 0 {name=l58 lab=vdd}
T {14 fins: binary varactor, inverted below 0.45 v when code1 is high} 1945 280 0 0 0.15 0.15 {}
C {asap7/cap.sym} 2240 240 0 0 {name=Cdec1 value="\{20f*cscale\}"}
C {lab_pin.sym} 2240 210 0 0 {name=l59 lab=code1}
C {lab_pin.sym} 2240 270 0 0 {name=l60 lab=vss}
T {holds code line against varactor kickback} 2255 280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 480 0 0 {name=var2 model=pmos_lvt l=20n nfin=28}
C {lab_pin.sym} 20 450 0 0 {name=l61 lab=code2}
C {lab_pin.sym} -20 480 0 0 {name=l62 lab=y2}
C {lab_pin.sym} 20 510 0 0 {name=l63 lab=code2}
C {lab_pin.sym} 20 480 0 0 {name=l64 lab=vdd}
T {28 fins: binary varactor, inverted below 0.45 v when code2 is high} 25 520 0 0 0.15 0.15 {}
C {asap7/cap.sym} 320 480 0 0 {name=Cdec2 value="\{40f*cscale\}"}
C {lab_pin.sym} 320 450 0 0 {name=l65 lab=code2}
C {lab_pin.sym} 320 510 0 0 {name=l66 lab=vss}
T {holds code line against varactor kickback} 335 520 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 640 480 0 0 {name=var3 model=pmos_lvt l=20n nfin=56}
C {lab_pin.sym} 660 450 0 0 {name=l67 lab=code3}
C {lab_pin.sym} 620 480 0 0 {name=l68 lab=y2}
C {lab_pin.sym} 660 510 0 0 {name=l69 lab=code3}
C {lab_pin.sym} 660 480 0 0 {name=l70 lab=vdd}
T {56 fins: binary varactor, inverted below 0.45 v when code3 is high} 665 520 0 0 0.15 0.15 {}
C {asap7/cap.sym} 960 480 0 0 {name=Cdec3 value="\{80f*cscale\}"}
C {lab_pin.sym} 960 450 0 0 {name=l71 lab=code3}
C {lab_pin.sym} 960 510 0 0 {name=l72 lab=vss}
T {holds code line against varactor kickback} 975 520 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1280 480 0 0 {name=var4 model=pmos_lvt l=20n nfin=112}
C {lab_pin.sym} 1300 450 0 0 {name=l73 lab=code4}
C {lab_pin.sym} 1260 480 0 0 {name=l74 lab=y2}
C {lab_pin.sym} 1300 510 0 0 {name=l75 lab=code4}
C {lab_pin.sym} 1300 480 0 0 {name=l76 lab=vdd}
T {112 fins: binary varactor, inverted below 0.45 v when code4 is high} 1305 520 0 0 0.15 0.15 {}
C {asap7/cap.sym} 1600 480 0 0 {name=Cdec4 value="\{160f*cscale\}"}
C {lab_pin.sym} 1600 450 0 0 {name=l77 lab=code4}
C {lab_pin.sym} 1600 510 0 0 {name=l78 lab=vss}
T {holds code line against varactor kickback} 1615 520 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1920 480 0 0 {name=y2p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1940 450 0 0 {name=l79 lab=y}
C {lab_pin.sym} 1900 480 0 0 {name=l80 lab=y2}
C {lab_pin.sym} 1940 510 0 0 {name=l81 lab=yr}
C {lab_pin.sym} 1940 480 0 0 {name=l82 lab=vdd}
T {2 fins: y rises before the next falling edge at ss_hot and 4.5 GHz} 1945 520 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2240 480 0 0 {name=y2n model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2260 450 0 0 {name=l83 lab=y}
C {lab_pin.sym} 2220 480 0 0 {name=l84 lab=y2}
C {lab_pin.sym} 2260 510 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 2260 480 0 0 {name=l86 lab=vss}
T {6 fins: trimmed edge kept sharp} 2265 520 0 0 0.15 0.15 {}
C {asap7/res.sym} 0 720 0 0 {name=RY value="\{10k*rscale\}"}
C {lab_pin.sym} 0 690 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 0 750 0 0 {name=l88 lab=yr}
T {slows y rise only, keeps y off the rising edge} 15 760 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 320 720 0 0 {name=aoia model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 340 690 0 0 {name=l89 lab=clkb}
C {lab_pin.sym} 300 720 0 0 {name=l90 lab=a}
C {lab_pin.sym} 340 750 0 0 {name=l91 lab=m}
C {lab_pin.sym} 340 720 0 0 {name=l92 lab=vss}
T {4 fins: rising clk edge from a and b, low mismatch} 345 760 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 640 720 0 0 {name=aoib model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 660 690 0 0 {name=l93 lab=m}
C {lab_pin.sym} 620 720 0 0 {name=l94 lab=n2}
C {lab_pin.sym} 660 750 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 660 720 0 0 {name=l96 lab=vss}
T {4 fins: stack partner of aoia} 665 760 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 720 0 0 {name=aoiy model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 690 0 0 {name=l97 lab=clkb}
C {lab_pin.sym} 940 720 0 0 {name=l98 lab=y}
C {lab_pin.sym} 980 750 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 980 720 0 0 {name=l100 lab=vss}
T {1 fin: only holds clkb low while y is high} 985 760 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1280 720 0 0 {name=aoipy model=pmos_lvt l=20n nfin=14}
C {lab_pin.sym} 1300 690 0 0 {name=l101 lab=pu}
C {lab_pin.sym} 1260 720 0 0 {name=l102 lab=y}
C {lab_pin.sym} 1300 750 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1300 720 0 0 {name=l104 lab=vdd}
T {14 fins: fast clk fall, centres the mid code} 1305 760 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 720 0 0 {name=aoipa model=pmos_lvt l=20n nfin=14}
C {lab_pin.sym} 1620 690 0 0 {name=l105 lab=clkb}
C {lab_pin.sym} 1580 720 0 0 {name=l106 lab=a}
C {lab_pin.sym} 1620 750 0 0 {name=l107 lab=pu}
C {lab_pin.sym} 1620 720 0 0 {name=l108 lab=vdd}
T {14 fins: series with aoipy} 1625 760 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1920 720 0 0 {name=aoipb model=pmos_lvt l=20n nfin=14}
C {lab_pin.sym} 1940 690 0 0 {name=l109 lab=clkb}
C {lab_pin.sym} 1900 720 0 0 {name=l110 lab=n2}
C {lab_pin.sym} 1940 750 0 0 {name=l111 lab=pu}
C {lab_pin.sym} 1940 720 0 0 {name=l112 lab=vdd}
T {14 fins: series with aoipy} 1945 760 0 0 0.15 0.15 {}
C {asap7/cap.sym} 2240 720 0 0 {name=Cw_a value="\{cwire*cscale\}"}
C {lab_pin.sym} 2240 690 0 0 {name=l113 lab=a}
C {lab_pin.sym} 2240 750 0 0 {name=l114 lab=vss}
C {asap7/cap.sym} 0 960 0 0 {name=Cw_clkb value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 930 0 0 {name=l115 lab=clkb}
C {lab_pin.sym} 0 990 0 0 {name=l116 lab=vss}
C {asap7/cap.sym} 320 960 0 0 {name=Cw_m value="\{cwire*cscale\}"}
C {lab_pin.sym} 320 930 0 0 {name=l117 lab=m}
C {lab_pin.sym} 320 990 0 0 {name=l118 lab=vss}
C {asap7/cap.sym} 640 960 0 0 {name=Cw_n1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 640 930 0 0 {name=l119 lab=n1}
C {lab_pin.sym} 640 990 0 0 {name=l120 lab=vss}
C {asap7/cap.sym} 960 960 0 0 {name=Cw_n2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 960 930 0 0 {name=l121 lab=n2}
C {lab_pin.sym} 960 990 0 0 {name=l122 lab=vss}
C {asap7/cap.sym} 1280 960 0 0 {name=Cw_pu value="\{cwire*cscale\}"}
C {lab_pin.sym} 1280 930 0 0 {name=l123 lab=pu}
C {lab_pin.sym} 1280 990 0 0 {name=l124 lab=vss}
C {asap7/cap.sym} 1600 960 0 0 {name=Cw_tap value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 930 0 0 {name=l125 lab=tap}
C {lab_pin.sym} 1600 990 0 0 {name=l126 lab=vss}
C {asap7/cap.sym} 1920 960 0 0 {name=Cw_y value="\{cwire*cscale\}"}
C {lab_pin.sym} 1920 930 0 0 {name=l127 lab=y}
C {lab_pin.sym} 1920 990 0 0 {name=l128 lab=vss}
C {asap7/cap.sym} 2240 960 0 0 {name=Cw_y1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 2240 930 0 0 {name=l129 lab=y1}
C {lab_pin.sym} 2240 990 0 0 {name=l130 lab=vss}
C {asap7/cap.sym} 0 1200 0 0 {name=Cw_y2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1170 0 0 {name=l131 lab=y2}
C {lab_pin.sym} 0 1230 0 0 {name=l132 lab=vss}
C {asap7/cap.sym} 320 1200 0 0 {name=Cw_yr value="\{cwire*cscale\}"}
C {lab_pin.sym} 320 1170 0 0 {name=l133 lab=yr}
C {lab_pin.sym} 320 1230 0 0 {name=l134 lab=vss}
