v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=inn}
C {opin.sym} -600 80 0 0 {name=p3 lab=out}
C {ipin.sym} -600 120 0 0 {name=p4 lab=en}
C {iopin.sym} -600 160 0 0 {name=p5 lab=isnk_amp}
C {iopin.sym} -600 200 0 0 {name=p6 lab=isrc_amp}
C {iopin.sym} -600 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 280 0 0 {name=p8 lab=vss}
C {asap7/pfet.sym} -20 50 2 1 {name=bias_p model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 0 50 0 1 {name=l1 lab=vdd}
N -40 50 -60 50 {}
N -60 50 -60 100 {}
N -60 100 0 100 {}
N 0 0 0 20 {}
N 0 80 0 100 {}
T {8 fins: 1:1 with the pmos tail} 25 38 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 0 100 0 1 {name=l3 lab=isnk_amp}
C {asap7/nfet.sym} -20 750 0 0 {name=bias_n model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 0 750 0 1 {name=l12 lab=vss}
N -40 750 -60 750 {}
N -60 750 -60 700 {}
N -60 700 0 700 {}
N 0 700 0 720 {}
N 0 780 0 800 {}
T {8 fins: 1:1 with the nmos tail} 25 738 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 700 0 1 {name=l13 lab=isrc_amp}
C {lab_pin.sym} 0 800 0 1 {name=l14 lab=vss}
C {asap7/pfet.sym} 1430 50 2 1 {name=tail_p model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1450 50 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1410 50 0 0 {name=l24 lab=isnk_amp}
N 1450 0 1450 20 {}
N 1450 80 1450 100 {}
T {8 fins: 10 uA} 1475 38 0 0 0.15 0.15 {}
C {lab_pin.sym} 1450 0 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1450 100 0 1 {name=l26 lab=tail_p}
N 1300 100 1450 100 {}
N 1450 100 1600 100 {}
C {asap7/pfet.sym} 1280 150 2 1 {name=in_p_p model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1300 150 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1260 150 0 0 {name=l28 lab=inp}
N 1300 100 1300 120 {}
N 1300 180 1300 200 {}
T {128 fins: 1.1 mV sigma, low offset} 1325 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1280 250 0 0 {name=fall_diode model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1300 250 0 1 {name=l29 lab=vss}
N 1260 250 1240 250 {}
N 1240 250 1240 200 {}
N 1240 200 1300 200 {}
N 1300 200 1300 220 {}
N 1300 280 1300 300 {}
T {128 fins: adds to offset as the pair} 1325 238 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 100 0 1 {name=l30 lab=tail_p}
C {lab_pin.sym} 1300 200 0 1 {name=l31 lab=fall_p}
C {lab_pin.sym} 1300 300 0 1 {name=l32 lab=vss}
C {asap7/pfet.sym} 1580 150 2 1 {name=in_p_n model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1600 150 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1560 150 0 0 {name=l34 lab=inn}
N 1600 100 1600 120 {}
N 1600 180 1600 200 {}
T {128 fins: 1.1 mV sigma, low offset} 1625 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1580 250 0 0 {name=fold_n_diode model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1600 250 0 1 {name=l35 lab=vss}
N 1560 250 1540 250 {}
N 1540 250 1540 200 {}
N 1540 200 1600 200 {}
N 1600 200 1600 220 {}
N 1600 280 1600 300 {}
T {128 fins: adds to offset as the pair} 1625 238 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 100 0 1 {name=l36 lab=tail_p}
C {lab_pin.sym} 1600 200 0 1 {name=l37 lab=rise_n}
C {lab_pin.sym} 1600 300 0 1 {name=l38 lab=vss}
C {asap7/pfet.sym} 1980 550 2 1 {name=rise_diode model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 2000 550 0 1 {name=l39 lab=vdd}
N 1960 550 1940 550 {}
N 1940 550 1940 600 {}
N 1940 600 2000 600 {}
N 2000 500 2000 520 {}
N 2000 580 2000 600 {}
T {128 fins: adds to offset as the pair} 2025 538 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1980 650 0 0 {name=in_n_p model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 2000 650 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1960 650 0 0 {name=l41 lab=inp}
N 2000 600 2000 620 {}
N 2000 680 2000 700 {}
T {128 fins: 1.1 mV sigma, low offset} 2025 638 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 500 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 2000 600 0 1 {name=l43 lab=rise_p}
C {lab_pin.sym} 2000 700 0 1 {name=l44 lab=tail_n}
C {asap7/pfet.sym} 2280 550 2 1 {name=fold_p_diode model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 2300 550 0 1 {name=l45 lab=vdd}
N 2260 550 2240 550 {}
N 2240 550 2240 600 {}
N 2240 600 2300 600 {}
N 2300 500 2300 520 {}
N 2300 580 2300 600 {}
T {128 fins: adds to offset as the pair} 2325 538 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2280 650 0 0 {name=in_n_n model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 2300 650 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2260 650 0 0 {name=l47 lab=inn}
N 2300 600 2300 620 {}
N 2300 680 2300 700 {}
T {128 fins: 1.1 mV sigma, low offset} 2325 638 0 0 0.15 0.15 {}
C {lab_pin.sym} 2300 500 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 2300 600 0 1 {name=l49 lab=fall_n}
C {lab_pin.sym} 2300 700 0 1 {name=l50 lab=tail_n}
C {asap7/nfet.sym} 2130 750 0 0 {name=tail_n model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2150 750 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2110 750 0 0 {name=l52 lab=isrc_amp}
N 2150 700 2150 720 {}
N 2150 780 2150 800 {}
T {8 fins: 10 uA} 2175 738 0 0 0.15 0.15 {}
C {lab_pin.sym} 2150 700 0 1 {name=l53 lab=tail_n}
C {lab_pin.sym} 2150 800 0 1 {name=l54 lab=vss}
N 2000 700 2150 700 {}
N 2150 700 2300 700 {}
C {asap7/pfet.sym} 2680 50 2 1 {name=fold_p model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 2700 50 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2660 50 0 0 {name=l56 lab=fall_n}
N 2700 0 2700 20 {}
N 2700 80 2700 100 {}
T {128 fins: adds to offset as the pair} 2725 38 0 0 0.15 0.15 {}
C {lab_pin.sym} 2700 0 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2700 100 0 1 {name=l58 lab=fall_p}
C {asap7/nfet.sym} 2680 550 0 0 {name=fold_n model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 2700 550 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2660 550 0 0 {name=l60 lab=rise_n}
N 2700 500 2700 520 {}
N 2700 580 2700 600 {}
T {128 fins: adds to offset as the pair} 2725 538 0 0 0.15 0.15 {}
C {lab_pin.sym} 2700 500 0 1 {name=l61 lab=rise_p}
C {lab_pin.sym} 2700 600 0 1 {name=l62 lab=vss}
C {asap7/pfet.sym} 3080 250 2 1 {name=rise_out model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 3100 250 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 3060 250 0 0 {name=l64 lab=rise_p}
N 3100 200 3100 220 {}
N 3100 280 3100 300 {}
T {128 fins: adds to offset as the pair} 3125 238 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3080 350 0 0 {name=fall_out model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 3100 350 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 3060 350 0 0 {name=l66 lab=fall_p}
N 3100 300 3100 320 {}
N 3100 380 3100 400 {}
T {128 fins: adds to offset as the pair} 3125 338 0 0 0.15 0.15 {}
C {lab_pin.sym} 3100 200 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 3100 300 0 1 {name=l68 lab=out}
C {lab_pin.sym} 3100 400 0 1 {name=l69 lab=vss}
T {each pair reaches the output only through mirrors, so the output range does not depend on the input common mode} 1000 -200 0 0 0.2 0.2 {}
T {one mV of offset costs up to 0.09% of pump mismatch at the ends of the control range} 1000 -160 0 0 0.2 0.2 {}
C {asap7/cap.sym} 120 1200 0 0 {name=Cw_isrc_amp value="\{cwire*cscale\}"}
C {lab_pin.sym} 120 1170 0 0 {name=l82 lab=isrc_amp}
C {lab_pin.sym} 120 1230 0 0 {name=l83 lab=vss}
C {asap7/cap.sym} 360 1200 0 0 {name=Cw_tail_n value="\{cwire*cscale\}"}
C {lab_pin.sym} 360 1170 0 0 {name=l86 lab=tail_n}
C {lab_pin.sym} 360 1230 0 0 {name=l87 lab=vss}
C {asap7/cap.sym} 480 1200 0 0 {name=Cw_isnk_amp value="\{cwire*cscale\}"}
C {lab_pin.sym} 480 1170 0 0 {name=l88 lab=isnk_amp}
C {lab_pin.sym} 480 1230 0 0 {name=l89 lab=vss}
C {asap7/cap.sym} 720 1200 0 0 {name=Cw_tail_p value="\{cwire*cscale\}"}
C {lab_pin.sym} 720 1170 0 0 {name=l92 lab=tail_p}
C {lab_pin.sym} 720 1230 0 0 {name=l93 lab=vss}
C {asap7/cap.sym} 840 1200 0 0 {name=Cw_rise_p value="\{cwire*cscale\}"}
C {lab_pin.sym} 840 1170 0 0 {name=l94 lab=rise_p}
C {lab_pin.sym} 840 1230 0 0 {name=l95 lab=vss}
C {asap7/cap.sym} 960 1200 0 0 {name=Cw_fall_p value="\{cwire*cscale\}"}
C {lab_pin.sym} 960 1170 0 0 {name=l96 lab=fall_p}
C {lab_pin.sym} 960 1230 0 0 {name=l97 lab=vss}
C {asap7/cap.sym} 1080 1200 0 0 {name=Cw_rise_n value="\{cwire*cscale\}"}
C {lab_pin.sym} 1080 1170 0 0 {name=l98 lab=rise_n}
C {lab_pin.sym} 1080 1230 0 0 {name=l99 lab=vss}
C {asap7/cap.sym} 0 1340 0 0 {name=Cw_fall_n value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1310 0 0 {name=l100 lab=fall_n}
C {lab_pin.sym} 0 1370 0 0 {name=l101 lab=vss}
C {asap7/cap.sym} 120 1340 0 0 {name=Cw_out value="\{cwire*cscale\}"}
C {lab_pin.sym} 120 1310 0 0 {name=l102 lab=out}
C {lab_pin.sym} 120 1370 0 0 {name=l103 lab=vss}
T {the amplifier runs whenever the bias does and en is left unconnected, because the clamp must hold the dummy at vctrl while the pump is disabled} 1000 -240 0 0 0.2 0.2 {}
