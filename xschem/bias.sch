v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 350 0 0 {name=p1 lab=en}
C {opin.sym} 1900 200 0 0 {name=p2 lab=vpreset}
C {iopin.sym} 1400 2080 0 0 {name=p3 lab=isnk_cp}
C {iopin.sym} 1400 1960 0 0 {name=p4 lab=isrc_cp}
C {iopin.sym} 1200 1220 0 0 {name=p5 lab=isnk_amp}
C {iopin.sym} 1200 1040 0 0 {name=p6 lab=isrc_amp}
C {iopin.sym} 1200 1160 0 0 {name=p7 lab=isnk_det}
C {iopin.sym} 1200 1100 0 0 {name=p8 lab=isnk_ring}
C {opin.sym} 1900 350 0 0 {name=p9 lab=enb}
C {iopin.sym} -160 0 0 1 {name=p10 lab=vdd}
C {iopin.sym} -160 700 0 1 {name=p11 lab=vss}
C {asap7/nfet.sym} 0 400 0 0 {name=ninv model=nmos_lvt l=20n nfin=4}
C {asap7/pfet.sym} 0 300 2 1 {name=pinv model=pmos_lvt l=20n nfin=4}
C {asap7/res.sym} 300 130 0 0 {name=Rra value="\{50k*rscale\}"}
C {asap7/res.sym} 300 270 0 0 {name=Rrc value="\{20k*rscale\}"}
C {asap7/nfet.sym} 280 400 0 0 {name=ndsw model=nmos_lvt l=20n nfin=4}
C {asap7/res.sym} 1700 130 0 0 {name=Rpt value="\{15k*rscale\}"}
C {asap7/res.sym} 1700 270 0 0 {name=Rpb value="\{12.3k*rscale\}"}
C {asap7/nfet.sym} 1680 400 0 0 {name=npsw model=nmos_lvt l=20n nfin=8}
C {asap7/pfet.sym} 620 80 2 0 {name=pbd model=pmos_lvt l=20n nfin=2}
C {asap7/res.sym} 600 270 0 0 {name=Rbt value="\{35k*rscale\}"}
C {asap7/nfet.sym} 580 400 0 0 {name=nbsw model=nmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 700 80 2 1 {name=ptail model=pmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 800 210 2 1 {name=pi1 model=pmos_lvt l=20n nfin=4}
C {asap7/pfet.sym} 1120 210 2 0 {name=pi2 model=pmos_lvt l=20n nfin=4}
C {asap7/nfet.sym} 840 460 0 1 {name=nl1 model=nmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 1080 460 0 0 {name=nl2 model=nmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 1400 80 2 1 {name=pm model=pmos_lvt l=20n nfin=4}
C {asap7/res.sym} 1420 430 0 0 {name=Rb value="\{10k*rscale\}"}
C {asap7/cap.sym} 1160 290 2 0 {name=Cc value="\{20f*cscale\}"}
C {asap7/pfet.sym} 1240 140 2 1 {name=poffg model=pmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 900 980 2 1 {name=psrc_amp model=pmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 80 980 2 1 {name=psn model=pmos_lvt l=20n nfin=4}
C {asap7/nfet.sym} 120 1300 0 1 {name=ndn model=nmos_lvt l=20n nfin=4}
C {asap7/nfet.sym} -100 1300 0 0 {name=noffn model=nmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 80 2200 0 0 {name=ncp_ref model=nmos_lvt l=20n nfin=4}
C {asap7/nfet.sym} 700 1300 0 0 {name=nsnk_amp model=nmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 500 1300 0 0 {name=nsnk_det model=nmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 300 1300 0 0 {name=nsnk_ring model=nmos_lvt l=20n nfin=4}
C {asap7/cap.sym} 0 2760 0 0 {name=Cw_bp value="\{cwire*cscale\}"}
C {asap7/cap.sym} 200 2760 0 0 {name=Cw_bsw value="\{cwire*cscale\}"}
C {asap7/cap.sym} 400 2760 0 0 {name=Cw_da value="\{cwire*cscale\}"}
C {asap7/cap.sym} 600 2760 0 0 {name=Cw_dsw value="\{cwire*cscale\}"}
C {asap7/cap.sym} 800 2760 0 0 {name=Cw_enb value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1000 2760 0 0 {name=Cw_gn value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1200 2760 0 0 {name=Cw_gp value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1400 2760 0 0 {name=Cw_psw value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1600 2760 0 0 {name=Cw_tail value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1800 2760 0 0 {name=Cw_vpreset value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2000 2760 0 0 {name=Cw_vref value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2200 2760 0 0 {name=Cw_x value="\{cwire*cscale\}"}
C {asap7/res.sym} 100 1790 0 0 {name=Rcp_ref value="\{3.5k*rscale\}"}
C {asap7/pfet.sym} 120 1880 2 0 {name=pcp_ref model=pmos_lvt l=40n nfin=400}
C {asap7/res.sym} 1150 1790 0 0 {name=Rsrc_cp value="\{3.5k*rscale\}"}
C {asap7/pfet.sym} 1130 1880 2 1 {name=psrc_cp model=pmos_lvt l=40n nfin=400}
C {asap7/res.sym} 450 1790 0 0 {name=Rcp_mid value="\{3.5k*rscale\}"}
C {asap7/pfet.sym} 430 1880 2 1 {name=pcp_mid model=pmos_lvt l=40n nfin=400}
C {asap7/res.sym} 450 2290 0 0 {name=Rncp_mid value="\{3.5k*rscale\}"}
C {asap7/nfet.sym} 470 2200 0 1 {name=ncp_mid model=nmos_lvt l=40n nfin=400}
C {asap7/res.sym} 800 2290 0 0 {name=Rsnk_cp value="\{3.5k*rscale\}"}
C {asap7/nfet.sym} 780 2200 0 0 {name=nsnk_up model=nmos_lvt l=40n nfin=400}
C {asap7/cap.sym} 2400 2760 0 0 {name=Cw_cp_ref value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2600 2760 0 0 {name=Cw_cp_mid value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2800 2760 0 0 {name=Cw_cp_ref_deg value="\{cwire*cscale\}"}
C {asap7/cap.sym} 3000 2760 0 0 {name=Cw_src_cp_deg value="\{cwire*cscale\}"}
C {asap7/cap.sym} 3200 2760 0 0 {name=Cw_cp_mid_deg value="\{cwire*cscale\}"}
C {asap7/cap.sym} 3400 2760 0 0 {name=Cw_ncp_mid_deg value="\{cwire*cscale\}"}
C {asap7/cap.sym} 3600 2760 0 0 {name=Cw_snk_cp_deg value="\{cwire*cscale\}"}
C {lab_pin.sym} 20 300 0 1 {name=l1 lab=vdd}
T {as the nmos} 25 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 400 0 1 {name=l2 lab=vss}
T {drives the ring hold gates} 25 422 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 350 0 1 {name=l3 lab=enb}
T {vref 0.2 v: pmos pair input} 315 142 0 0 0.15 0.15 {}
T {10 ua divider} 315 282 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 400 0 1 {name=l4 lab=vss}
T {divider off with en} 305 422 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 400 0 0 {name=l5 lab=en}
C {lab_wire.sym} 300 335 0 0 {name=l6 lab=dsw}
C {lab_wire.sym} 300 200 0 0 {name=l7 lab=vref}
C {lab_pin.sym} 600 80 0 0 {name=l8 lab=vdd}
T {amplifier tail reference} 450 30 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 80 0 1 {name=l9 lab=vdd}
T {10 ua tail} 725 102 0 0 0.15 0.15 {}
T {about 10 ua} 615 282 0 0 0.15 0.15 {}
C {lab_wire.sym} 600 180 0 0 {name=l10 lab=bp}
C {lab_pin.sym} 600 400 0 1 {name=l11 lab=vss}
T {off with en} 605 422 0 0 0.15 0.15 {}
C {lab_wire.sym} 600 335 0 0 {name=l12 lab=bsw}
C {lab_pin.sym} 560 400 0 0 {name=l13 lab=en}
C {lab_wire.sym} 960 150 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 820 210 0 1 {name=l15 lab=vdd}
T {pmos pair: input near 0.2 v} 825 232 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 210 0 0 {name=l16 lab=vdd}
T {matches i1} 1145 232 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 210 0 0 {name=l17 lab=x}
C {lab_pin.sym} 1140 210 0 1 {name=l18 lab=vref}
C {lab_pin.sym} 820 460 0 0 {name=l19 lab=vss}
T {mirror load, 5 ua} 700 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 460 0 1 {name=l20 lab=vss}
T {matches l1} 1105 482 0 0 0.15 0.15 {}
C {lab_wire.sym} 820 360 0 0 {name=l21 lab=da}
C {lab_wire.sym} 1300 260 0 0 {name=l22 lab=gp}
T {loop compensation} 1170 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 140 0 1 {name=l23 lab=vdd}
T {off when en low} 1265 162 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 140 0 0 {name=l24 lab=en}
C {lab_pin.sym} 1420 80 0 1 {name=l25 lab=vdd}
T {master: vref across r_b, 20 ua} 1425 102 0 0 0.15 0.15 {}
T {r_b} 1435 442 0 0 0.15 0.15 {}
C {lab_wire.sym} 1420 250 0 0 {name=l26 lab=x}
T {preset 0.325 v, 7 kohm source} 1715 142 0 0 0.15 0.15 {}
T {less the switch resistance} 1715 282 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 400 0 1 {name=l27 lab=vss}
T {divider off with en} 1705 422 0 0 0.15 0.15 {}
C {lab_pin.sym} 1660 400 0 0 {name=l28 lab=en}
C {lab_wire.sym} 1700 335 0 0 {name=l29 lab=psw}
C {lab_pin.sym} -140 900 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -140 1500 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 100 980 0 1 {name=l32 lab=vdd}
T {20 ua into the sink master} 105 1002 0 0 0.15 0.15 {}
C {lab_pin.sym} 60 980 0 0 {name=l33 lab=gp}
C {lab_pin.sym} 100 1300 0 0 {name=l34 lab=vss}
T {sink master, 20 ua} 145 1322 0 0 0.15 0.15 {}
C {lab_pin.sym} -80 1300 0 1 {name=l35 lab=vss}
T {off when en low} -200 1350 0 0 0.15 0.15 {}
C {lab_pin.sym} -120 1300 0 0 {name=l36 lab=enb}
C {lab_wire.sym} 200 1230 0 0 {name=l37 lab=gn}
C {lab_pin.sym} 320 1300 0 1 {name=l38 lab=vss}
T {20 ua: ring i0 master} 325 1322 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1300 0 1 {name=l39 lab=vss}
T {10 ua} 525 1322 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 1300 0 0 {name=l40 lab=gn}
C {lab_pin.sym} 720 1300 0 1 {name=l41 lab=vss}
T {10 ua} 725 1322 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 1300 0 0 {name=l42 lab=gn}
C {lab_pin.sym} 920 980 0 1 {name=l43 lab=vdd}
T {10 ua} 925 1002 0 0 0.15 0.15 {}
C {lab_pin.sym} 880 980 0 0 {name=l44 lab=gp}
C {lab_pin.sym} -140 1700 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -140 2500 0 0 {name=l46 lab=vss}
T {70 mV at 20 uA} 115 1802 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 1880 0 0 {name=l47 lab=vdd}
T {400 fins l=40n: diode of the pump chain, low vt mismatch} 145 1902 0 0 0.15 0.15 {}
T {70 mV at 20 uA} 465 1802 0 0 0.15 0.15 {}
C {lab_pin.sym} 450 1880 0 1 {name=l48 lab=vdd}
T {400 fins l=40n: 20 uA to the nmos diode} 455 1902 0 0 0.15 0.15 {}
T {70 mV at 20 uA} 1165 1802 0 0 0.15 0.15 {}
C {lab_pin.sym} 1150 1880 0 1 {name=l49 lab=vdd}
T {400 fins l=40n: 20 uA to the dn reference} 1155 1902 0 0 0.15 0.15 {}
C {lab_wire.sym} 100 1835 0 0 {name=l50 lab=cp_ref_deg}
C {lab_wire.sym} 450 1835 0 0 {name=l51 lab=cp_mid_deg}
C {lab_wire.sym} 1150 1835 0 0 {name=l52 lab=src_cp_deg}
C {lab_wire.sym} 100 1960 0 0 {name=l53 lab=cp_ref}
C {lab_pin.sym} 1110 1880 0 0 {name=l54 lab=cp_ref}
C {lab_pin.sym} 100 2200 0 1 {name=l55 lab=vss}
T {20 ua into the pump's own mirror chain} 105 2222 0 0 0.15 0.15 {}
C {lab_pin.sym} 60 2200 0 0 {name=l56 lab=gn}
C {lab_pin.sym} 450 2200 0 0 {name=l57 lab=vss}
T {400 fins l=40n: nmos diode of the pump chain} 500 2240 0 0 0.15 0.15 {}
C {lab_wire.sym} 450 2100 0 0 {name=l58 lab=cp_mid}
C {lab_pin.sym} 800 2200 0 1 {name=l59 lab=vss}
T {400 fins l=40n: 20 uA from the up reference} 805 2222 0 0 0.15 0.15 {}
T {70 mV at 20 uA} 465 2302 0 0 0.15 0.15 {}
C {lab_wire.sym} 450 2245 0 0 {name=l60 lab=ncp_mid_deg}
T {70 mV at 20 uA} 815 2302 0 0 0.15 0.15 {}
C {lab_wire.sym} 800 2245 0 0 {name=l61 lab=snk_cp_deg}
T {wire load on every local net} 0 2690 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2730 0 1 {name=l62 lab=bp}
C {lab_pin.sym} 200 2730 0 1 {name=l63 lab=bsw}
C {lab_pin.sym} 400 2730 0 1 {name=l64 lab=da}
C {lab_pin.sym} 600 2730 0 1 {name=l65 lab=dsw}
C {lab_pin.sym} 800 2730 0 1 {name=l66 lab=enb}
C {lab_pin.sym} 1000 2730 0 1 {name=l67 lab=gn}
C {lab_pin.sym} 1200 2730 0 1 {name=l68 lab=gp}
C {lab_pin.sym} 1400 2730 0 1 {name=l69 lab=psw}
C {lab_pin.sym} 1600 2730 0 1 {name=l70 lab=tail}
C {lab_pin.sym} 1800 2730 0 1 {name=l71 lab=vpreset}
C {lab_pin.sym} 2000 2730 0 1 {name=l72 lab=vref}
C {lab_pin.sym} 2200 2730 0 1 {name=l73 lab=x}
C {lab_pin.sym} 2400 2730 0 1 {name=l74 lab=cp_ref}
C {lab_pin.sym} 2600 2730 0 1 {name=l75 lab=cp_mid}
C {lab_pin.sym} 2800 2730 0 1 {name=l76 lab=cp_ref_deg}
C {lab_pin.sym} 3000 2730 0 1 {name=l77 lab=src_cp_deg}
C {lab_pin.sym} 3200 2730 0 1 {name=l78 lab=cp_mid_deg}
C {lab_pin.sym} 3400 2730 0 1 {name=l79 lab=ncp_mid_deg}
C {lab_pin.sym} 3600 2730 0 1 {name=l80 lab=snk_cp_deg}
C {lab_pin.sym} -40 2790 0 0 {name=l81 lab=vss}
N -160 0 1700 0 {}
N -160 700 1700 700 {}
N 20 330 20 370 {}
N -20 300 -40 300 {}
N -40 300 -40 400 {}
N -40 400 -20 400 {}
N 20 270 20 0 {}
N 20 430 20 700 {}
N -160 350 -40 350 {}
N 20 350 100 350 {}
N 300 0 300 100 {}
N 300 160 300 240 {}
N 300 300 300 370 {}
N 300 430 300 700 {}
N 600 50 600 0 {}
N 720 50 720 0 {}
N 640 80 680 80 {}
N 600 140 660 140 {}
N 660 140 660 80 {}
N 600 110 600 240 {}
N 600 300 600 370 {}
N 600 430 600 700 {}
N 720 110 720 150 {}
N 720 150 1100 150 {}
N 820 150 820 180 {}
N 1100 150 1100 180 {}
N 820 240 820 430 {}
N 1100 240 1100 430 {}
N 860 460 1060 460 {}
N 820 360 900 360 {}
N 900 360 900 460 {}
N 820 490 820 700 {}
N 1100 490 1100 700 {}
N 1100 320 1300 320 {}
N 1300 320 1300 80 {}
N 1300 80 1380 80 {}
N 1160 260 1160 0 {}
N 1260 110 1260 0 {}
N 1260 170 1260 200 {}
N 1260 200 1300 200 {}
N 1420 50 1420 0 {}
N 1420 110 1420 400 {}
N 1420 460 1420 700 {}
N 1700 0 1700 100 {}
N 1700 160 1700 240 {}
N 1700 300 1700 370 {}
N 1700 430 1700 700 {}
N 1700 200 1900 200 {}
N -140 900 920 900 {}
N -140 1500 720 1500 {}
N 100 950 100 900 {}
N 100 1010 100 1270 {}
N 100 1330 100 1500 {}
N -80 1270 -80 1200 {}
N -80 1200 100 1200 {}
N -80 1330 -80 1500 {}
N 140 1300 280 1300 {}
N 100 1230 200 1230 {}
N 200 1230 200 1300 {}
N 320 1270 320 1100 {}
N 320 1100 1200 1100 {}
N 320 1330 320 1500 {}
N 520 1270 520 1160 {}
N 520 1160 1200 1160 {}
N 520 1330 520 1500 {}
N 720 1270 720 1220 {}
N 720 1220 1200 1220 {}
N 720 1330 720 1500 {}
N 920 950 920 900 {}
N 920 1010 920 1040 {}
N 920 1040 1200 1040 {}
N -140 1700 1150 1700 {}
N -140 2500 800 2500 {}
N 100 1700 100 1760 {}
N 100 1820 100 1850 {}
N 450 1700 450 1760 {}
N 450 1820 450 1850 {}
N 1150 1700 1150 1760 {}
N 1150 1820 1150 1850 {}
N 140 1880 410 1880 {}
N 100 1960 180 1960 {}
N 180 1960 180 1880 {}
N 1150 1910 1150 1960 {}
N 1150 1960 1400 1960 {}
N 100 1910 100 2170 {}
N 100 2230 100 2500 {}
N 450 1910 450 2170 {}
N 450 2100 530 2100 {}
N 530 2100 530 2200 {}
N 490 2200 760 2200 {}
N 800 2170 800 2080 {}
N 800 2080 1400 2080 {}
N 450 2230 450 2260 {}
N 450 2320 450 2500 {}
N 800 2230 800 2260 {}
N 800 2320 800 2500 {}
N -40 2790 3600 2790 {}
