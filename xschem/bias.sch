v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {opin.sym} -400 40 0 0 {name=p2 lab=vpreset}
C {iopin.sym} -400 80 0 0 {name=p3 lab=isnk_cp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=isrc_cp}
C {iopin.sym} -400 160 0 0 {name=p5 lab=isnk_amp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=isrc_amp}
C {iopin.sym} -400 240 0 0 {name=p7 lab=isnk_det}
C {iopin.sym} -400 280 0 0 {name=p8 lab=isnk_ring}
C {opin.sym} -400 320 0 0 {name=p9 lab=enb}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=ninv model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {drives the ring hold gates} 25 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 0 0 0 {name=pinv model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {as the nmos} 425 40 0 0 0.15 0.15 {}
C {asap7/res.sym} 800 0 0 0 {name=Rra value="\{50k*rscale\}"}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vref}
T {vref 0.2 v: pmos pair input} 825 40 0 0 0.15 0.15 {}
C {asap7/res.sym} 1200 0 0 0 {name=Rrc value="\{20k*rscale\}"}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=vref}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=dsw}
T {10 ua divider} 1225 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 0 0 0 {name=ndsw model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=dsw}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=vss}
T {divider off with en} 1625 40 0 0 0.15 0.15 {}
C {asap7/res.sym} 2000 0 0 0 {name=Rpt value="\{15k*rscale\}"}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 2000 30 0 0 {name=l18 lab=vpreset}
T {preset 0.325 v, 7 kohm source} 2025 40 0 0 0.15 0.15 {}
C {asap7/res.sym} 2400 0 0 0 {name=Rpb value="\{12.3k*rscale\}"}
C {lab_pin.sym} 2400 -30 0 0 {name=l19 lab=vpreset}
C {lab_pin.sym} 2400 30 0 0 {name=l20 lab=psw}
T {less the switch resistance} 2425 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2800 0 0 0 {name=npsw model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2820 -30 0 0 {name=l21 lab=psw}
C {lab_pin.sym} 2780 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 2820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l24 lab=vss}
T {divider off with en} 2825 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 300 0 0 {name=pbd model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=bp}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=bp}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
T {amplifier tail reference} 25 340 0 0 0.15 0.15 {}
C {asap7/res.sym} 400 300 0 0 {name=Rbt value="\{35k*rscale\}"}
C {lab_pin.sym} 400 270 0 0 {name=l29 lab=bp}
C {lab_pin.sym} 400 330 0 0 {name=l30 lab=bsw}
T {about 10 ua} 425 340 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 300 0 0 {name=nbsw model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 270 0 0 {name=l31 lab=bsw}
C {lab_pin.sym} 780 300 0 0 {name=l32 lab=en}
C {lab_pin.sym} 820 330 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l34 lab=vss}
T {off with en} 825 340 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 300 0 0 {name=ptail model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 270 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 1180 300 0 0 {name=l36 lab=bp}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l38 lab=vdd}
T {10 ua tail} 1225 340 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 300 0 0 {name=pi1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 270 0 0 {name=l39 lab=da}
C {lab_pin.sym} 1580 300 0 0 {name=l40 lab=x}
C {lab_pin.sym} 1620 330 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 1620 300 0 0 {name=l42 lab=vdd}
T {pmos pair: input near 0.2 v} 1625 340 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 300 0 0 {name=pi2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2020 270 0 0 {name=l43 lab=gp}
C {lab_pin.sym} 1980 300 0 0 {name=l44 lab=vref}
C {lab_pin.sym} 2020 330 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 2020 300 0 0 {name=l46 lab=vdd}
T {matches i1} 2025 340 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2400 300 0 0 {name=nl1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 270 0 0 {name=l47 lab=da}
C {lab_pin.sym} 2380 300 0 0 {name=l48 lab=da}
C {lab_pin.sym} 2420 330 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l50 lab=vss}
T {mirror load, 5 ua} 2425 340 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2800 300 0 0 {name=nl2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2820 270 0 0 {name=l51 lab=gp}
C {lab_pin.sym} 2780 300 0 0 {name=l52 lab=da}
C {lab_pin.sym} 2820 330 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 2820 300 0 0 {name=l54 lab=vss}
T {matches l1} 2825 340 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 600 0 0 {name=pm model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 570 0 0 {name=l55 lab=x}
C {lab_pin.sym} -20 600 0 0 {name=l56 lab=gp}
C {lab_pin.sym} 20 630 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l58 lab=vdd}
T {master: vref across r_b, 20 ua} 25 640 0 0 0.15 0.15 {}
C {asap7/res.sym} 400 600 0 0 {name=Rb value="\{10k*rscale\}"}
C {lab_pin.sym} 400 570 0 0 {name=l59 lab=x}
C {lab_pin.sym} 400 630 0 0 {name=l60 lab=vss}
T {r_b} 425 640 0 0 0.15 0.15 {}
C {asap7/cap.sym} 800 600 0 0 {name=Cc value="\{20f*cscale\}"}
C {lab_pin.sym} 800 570 0 0 {name=l61 lab=gp}
C {lab_pin.sym} 800 630 0 0 {name=l62 lab=vdd}
T {loop compensation} 825 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 600 0 0 {name=poffg model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 570 0 0 {name=l63 lab=gp}
C {lab_pin.sym} 1180 600 0 0 {name=l64 lab=en}
C {lab_pin.sym} 1220 630 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l66 lab=vdd}
T {off when en low} 1225 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 600 0 0 {name=psrc_amp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 570 0 0 {name=l71 lab=isrc_amp}
C {lab_pin.sym} 1980 600 0 0 {name=l72 lab=gp}
C {lab_pin.sym} 2020 630 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2020 600 0 0 {name=l74 lab=vdd}
T {10 ua} 2025 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2400 600 0 0 {name=psn model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2420 570 0 0 {name=l75 lab=gn}
C {lab_pin.sym} 2380 600 0 0 {name=l76 lab=gp}
C {lab_pin.sym} 2420 630 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 2420 600 0 0 {name=l78 lab=vdd}
T {20 ua into the sink master} 2425 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2800 600 0 0 {name=ndn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2820 570 0 0 {name=l79 lab=gn}
C {lab_pin.sym} 2780 600 0 0 {name=l80 lab=gn}
C {lab_pin.sym} 2820 630 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 2820 600 0 0 {name=l82 lab=vss}
T {sink master, 20 ua} 2825 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 900 0 0 {name=noffn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 870 0 0 {name=l83 lab=gn}
C {lab_pin.sym} -20 900 0 0 {name=l84 lab=enb}
C {lab_pin.sym} 20 930 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l86 lab=vss}
T {off when en low} 25 940 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 900 0 0 {name=ncp_ref model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 870 0 0 {name=l87 lab=cp_ref}
C {lab_pin.sym} 380 900 0 0 {name=l88 lab=gn}
C {lab_pin.sym} 420 930 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l90 lab=vss}
T {20 ua into the pump's own mirror chain} 425 940 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 900 0 0 {name=nsnk_amp model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 870 0 0 {name=l91 lab=isnk_amp}
C {lab_pin.sym} 780 900 0 0 {name=l92 lab=gn}
C {lab_pin.sym} 820 930 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l94 lab=vss}
T {10 ua} 825 940 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 900 0 0 {name=nsnk_det model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 870 0 0 {name=l95 lab=isnk_det}
C {lab_pin.sym} 1180 900 0 0 {name=l96 lab=gn}
C {lab_pin.sym} 1220 930 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l98 lab=vss}
T {10 ua} 1225 940 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 900 0 0 {name=nsnk_ring model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 870 0 0 {name=l99 lab=isnk_ring}
C {lab_pin.sym} 1580 900 0 0 {name=l100 lab=gn}
C {lab_pin.sym} 1620 930 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l102 lab=vss}
T {20 ua: ring i0 master} 1625 940 0 0 0.15 0.15 {}
C {asap7/cap.sym} 2000 900 0 0 {name=Cw_bp value="\{cwire*cscale\}"}
C {lab_pin.sym} 2000 870 0 0 {name=l103 lab=bp}
C {lab_pin.sym} 2000 930 0 0 {name=l104 lab=vss}
C {asap7/cap.sym} 2400 900 0 0 {name=Cw_bsw value="\{cwire*cscale\}"}
C {lab_pin.sym} 2400 870 0 0 {name=l105 lab=bsw}
C {lab_pin.sym} 2400 930 0 0 {name=l106 lab=vss}
C {asap7/cap.sym} 2800 900 0 0 {name=Cw_da value="\{cwire*cscale\}"}
C {lab_pin.sym} 2800 870 0 0 {name=l107 lab=da}
C {lab_pin.sym} 2800 930 0 0 {name=l108 lab=vss}
C {asap7/cap.sym} 0 1200 0 0 {name=Cw_dsw value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1170 0 0 {name=l109 lab=dsw}
C {lab_pin.sym} 0 1230 0 0 {name=l110 lab=vss}
C {asap7/cap.sym} 400 1200 0 0 {name=Cw_enb value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 1170 0 0 {name=l111 lab=enb}
C {lab_pin.sym} 400 1230 0 0 {name=l112 lab=vss}
C {asap7/cap.sym} 800 1200 0 0 {name=Cw_gn value="\{cwire*cscale\}"}
C {lab_pin.sym} 800 1170 0 0 {name=l113 lab=gn}
C {lab_pin.sym} 800 1230 0 0 {name=l114 lab=vss}
C {asap7/cap.sym} 1200 1200 0 0 {name=Cw_gp value="\{cwire*cscale\}"}
C {lab_pin.sym} 1200 1170 0 0 {name=l115 lab=gp}
C {lab_pin.sym} 1200 1230 0 0 {name=l116 lab=vss}
C {asap7/cap.sym} 1600 1200 0 0 {name=Cw_psw value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 1170 0 0 {name=l117 lab=psw}
C {lab_pin.sym} 1600 1230 0 0 {name=l118 lab=vss}
C {asap7/cap.sym} 2000 1200 0 0 {name=Cw_tail value="\{cwire*cscale\}"}
C {lab_pin.sym} 2000 1170 0 0 {name=l119 lab=tail}
C {lab_pin.sym} 2000 1230 0 0 {name=l120 lab=vss}
C {asap7/cap.sym} 2400 1200 0 0 {name=Cw_vpreset value="\{cwire*cscale\}"}
C {lab_pin.sym} 2400 1170 0 0 {name=l121 lab=vpreset}
C {lab_pin.sym} 2400 1230 0 0 {name=l122 lab=vss}
C {asap7/cap.sym} 2800 1200 0 0 {name=Cw_vref value="\{cwire*cscale\}"}
C {lab_pin.sym} 2800 1170 0 0 {name=l123 lab=vref}
C {lab_pin.sym} 2800 1230 0 0 {name=l124 lab=vss}
C {asap7/cap.sym} 0 1500 0 0 {name=Cw_x value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1470 0 0 {name=l125 lab=x}
C {lab_pin.sym} 0 1530 0 0 {name=l126 lab=vss}
C {asap7/res.sym} 0 1800 0 0 {name=Rcp_ref value="\{3.5k*rscale\}"}
C {lab_pin.sym} 0 1770 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 0 1830 0 0 {name=l202 lab=cp_ref_deg}
T {70 mV at 20 uA} 25 1840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 1800 0 0 {name=pcp_ref model=pmos_lvt l=40n nfin=400}
C {lab_pin.sym} 420 1770 0 0 {name=l203 lab=cp_ref}
C {lab_pin.sym} 380 1800 0 0 {name=l204 lab=cp_ref}
C {lab_pin.sym} 420 1830 0 0 {name=l205 lab=cp_ref_deg}
C {lab_pin.sym} 420 1800 0 0 {name=l206 lab=vdd}
T {400 fins l=40n: diode of the pump chain, low vt mismatch} 425 1840 0 0 0.15 0.15 {}
C {asap7/res.sym} 800 1800 0 0 {name=Rsrc_cp value="\{3.5k*rscale\}"}
C {lab_pin.sym} 800 1770 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 800 1830 0 0 {name=l208 lab=src_cp_deg}
T {70 mV at 20 uA} 825 1840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 1800 0 0 {name=psrc_cp model=pmos_lvt l=40n nfin=400}
C {lab_pin.sym} 1220 1770 0 0 {name=l209 lab=isrc_cp}
C {lab_pin.sym} 1180 1800 0 0 {name=l210 lab=cp_ref}
C {lab_pin.sym} 1220 1830 0 0 {name=l211 lab=src_cp_deg}
C {lab_pin.sym} 1220 1800 0 0 {name=l212 lab=vdd}
T {400 fins l=40n: 20 uA to the dn reference} 1225 1840 0 0 0.15 0.15 {}
C {asap7/res.sym} 1600 1800 0 0 {name=Rcp_mid value="\{3.5k*rscale\}"}
C {lab_pin.sym} 1600 1770 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1600 1830 0 0 {name=l214 lab=cp_mid_deg}
T {70 mV at 20 uA} 1625 1840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 2100 0 0 {name=pcp_mid model=pmos_lvt l=40n nfin=400}
C {lab_pin.sym} 20 2070 0 0 {name=l215 lab=cp_mid}
C {lab_pin.sym} -20 2100 0 0 {name=l216 lab=cp_ref}
C {lab_pin.sym} 20 2130 0 0 {name=l217 lab=cp_mid_deg}
C {lab_pin.sym} 20 2100 0 0 {name=l218 lab=vdd}
T {400 fins l=40n: 20 uA to the nmos diode} 25 2140 0 0 0.15 0.15 {}
C {asap7/res.sym} 400 2100 0 0 {name=Rncp_mid value="\{3.5k*rscale\}"}
C {lab_pin.sym} 400 2070 0 0 {name=l219 lab=ncp_mid_deg}
C {lab_pin.sym} 400 2130 0 0 {name=l220 lab=vss}
T {70 mV at 20 uA} 425 2140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 2100 0 0 {name=ncp_mid model=nmos_lvt l=40n nfin=400}
C {lab_pin.sym} 820 2070 0 0 {name=l221 lab=cp_mid}
C {lab_pin.sym} 780 2100 0 0 {name=l222 lab=cp_mid}
C {lab_pin.sym} 820 2130 0 0 {name=l223 lab=ncp_mid_deg}
C {lab_pin.sym} 820 2100 0 0 {name=l224 lab=vss}
T {400 fins l=40n: nmos diode of the pump chain} 825 2140 0 0 0.15 0.15 {}
C {asap7/res.sym} 1200 2100 0 0 {name=Rsnk_cp value="\{3.5k*rscale\}"}
C {lab_pin.sym} 1200 2070 0 0 {name=l225 lab=snk_cp_deg}
C {lab_pin.sym} 1200 2130 0 0 {name=l226 lab=vss}
T {70 mV at 20 uA} 1225 2140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 2100 0 0 {name=nsnk_up model=nmos_lvt l=40n nfin=400}
C {lab_pin.sym} 1620 2070 0 0 {name=l227 lab=isnk_cp}
C {lab_pin.sym} 1580 2100 0 0 {name=l228 lab=cp_mid}
C {lab_pin.sym} 1620 2130 0 0 {name=l229 lab=snk_cp_deg}
C {lab_pin.sym} 1620 2100 0 0 {name=l230 lab=vss}
T {400 fins l=40n: 20 uA from the up reference} 1625 2140 0 0 0.15 0.15 {}
C {asap7/cap.sym} 0 2400 0 0 {name=Cw_cp_ref value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 2370 0 0 {name=l231 lab=cp_ref}
C {lab_pin.sym} 0 2430 0 0 {name=l232 lab=vss}
C {asap7/cap.sym} 400 2400 0 0 {name=Cw_cp_mid value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 2370 0 0 {name=l233 lab=cp_mid}
C {lab_pin.sym} 400 2430 0 0 {name=l234 lab=vss}
C {asap7/cap.sym} 800 2400 0 0 {name=Cw_cp_ref_deg value="\{cwire*cscale\}"}
C {lab_pin.sym} 800 2370 0 0 {name=l235 lab=cp_ref_deg}
C {lab_pin.sym} 800 2430 0 0 {name=l236 lab=vss}
C {asap7/cap.sym} 1200 2400 0 0 {name=Cw_src_cp_deg value="\{cwire*cscale\}"}
C {lab_pin.sym} 1200 2370 0 0 {name=l237 lab=src_cp_deg}
C {lab_pin.sym} 1200 2430 0 0 {name=l238 lab=vss}
C {asap7/cap.sym} 1600 2400 0 0 {name=Cw_cp_mid_deg value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 2370 0 0 {name=l239 lab=cp_mid_deg}
C {lab_pin.sym} 1600 2430 0 0 {name=l240 lab=vss}
C {asap7/cap.sym} 2000 2400 0 0 {name=Cw_ncp_mid_deg value="\{cwire*cscale\}"}
C {lab_pin.sym} 2000 2370 0 0 {name=l241 lab=ncp_mid_deg}
C {lab_pin.sym} 2000 2430 0 0 {name=l242 lab=vss}
C {asap7/cap.sym} 2400 2400 0 0 {name=Cw_snk_cp_deg value="\{cwire*cscale\}"}
C {lab_pin.sym} 2400 2370 0 0 {name=l243 lab=snk_cp_deg}
C {lab_pin.sym} 2400 2430 0 0 {name=l244 lab=vss}
