v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {ipin.sym} -400 40 0 0 {name=p2 lab=enb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vctrl}
C {iopin.sym} -400 120 0 0 {name=p4 lab=iref}
C {opin.sym} -400 160 0 0 {name=p5 lab=vring}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=pd0 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {i0 master: 20 ua from the bias} 25 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 0 0 0 {name=ps0 model=pmos_lvt l=40n nfin=190}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vring}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {i0 into the ring: about 0.9 ma} 425 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 0 0 0 {name=poff0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {off when en low} 825 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=ppass model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vs}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=g}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {forces vctrl across r_vi, low density} 1225 40 0 0 0.15 0.15 {}
C {asap7/res.sym} 1600 0 0 0 {name=Rvi value="\{50k*rscale\}"}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=vs}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=vss}
T {r_vi: 6.5 ua at 0.325 v} 1625 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 0 0 0 {name=psv model=pmos_lvt l=40n nfin=213}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=vring}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=g}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=vdd}
T {v-to-i into the ring: about 50 times} 2025 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2400 0 0 0 {name=poffg model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 -30 0 0 {name=l23 lab=g}
C {lab_pin.sym} 2380 0 0 0 {name=l24 lab=en}
C {lab_pin.sym} 2420 30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l26 lab=vdd}
T {off when en low} 2425 40 0 0 0.15 0.15 {}
C {asap7/cap.sym} 2800 0 0 0 {name=Cc value="\{50f*cscale\}"}
C {lab_pin.sym} 2800 -30 0 0 {name=l27 lab=g}
C {lab_pin.sym} 2800 30 0 0 {name=l28 lab=vdd}
T {dominant pole of the v-to-i loop} 2825 40 0 0 0.15 0.15 {}
C {asap7/cap.sym} 0 300 0 0 {name=Cring value="\{500f*cscale\}"}
C {lab_pin.sym} 0 270 0 0 {name=l29 lab=vring}
C {lab_pin.sym} 0 330 0 0 {name=l30 lab=vss}
T {rail decoupling} 25 340 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 300 0 0 {name=ptp model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=tailp}
C {lab_pin.sym} 380 300 0 0 {name=l32 lab=iref}
C {lab_pin.sym} 420 330 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l34 lab=vdd}
T {pmos pair tail, 20 ua: g settles within 2 ns of en} 425 340 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 300 0 0 {name=pia model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=da}
C {lab_pin.sym} 780 300 0 0 {name=l36 lab=vs}
C {lab_pin.sym} 820 330 0 0 {name=l37 lab=tailp}
C {lab_pin.sym} 820 300 0 0 {name=l38 lab=vdd}
T {pmos pair: low vctrl, dense so its tail sits above g} 825 340 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 300 0 0 {name=pib model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=g}
C {lab_pin.sym} 1180 300 0 0 {name=l40 lab=vctrl}
C {lab_pin.sym} 1220 330 0 0 {name=l41 lab=tailp}
C {lab_pin.sym} 1220 300 0 0 {name=l42 lab=vdd}
T {matches ia} 1225 340 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 300 0 0 {name=nla model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1620 270 0 0 {name=l43 lab=da}
C {lab_pin.sym} 1580 300 0 0 {name=l44 lab=da}
C {lab_pin.sym} 1620 330 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l46 lab=vss}
T {mirror load, 10 ua} 1625 340 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2000 300 0 0 {name=nlb model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2020 270 0 0 {name=l47 lab=g}
C {lab_pin.sym} 1980 300 0 0 {name=l48 lab=da}
C {lab_pin.sym} 2020 330 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l50 lab=vss}
T {matches la} 2025 340 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2400 300 0 0 {name=pbn model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2420 270 0 0 {name=l51 lab=nb}
C {lab_pin.sym} 2380 300 0 0 {name=l52 lab=iref}
C {lab_pin.sym} 2420 330 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2420 300 0 0 {name=l54 lab=vdd}
T {nmos tail bias, 20 ua} 2425 340 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2800 300 0 0 {name=nbn model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2820 270 0 0 {name=l55 lab=nb}
C {lab_pin.sym} 2780 300 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 2820 330 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2820 300 0 0 {name=l58 lab=vss}
T {tail master} 2825 340 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 600 0 0 {name=noffn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l59 lab=nb}
C {lab_pin.sym} -20 600 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 20 630 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l62 lab=vss}
T {off when en low} 25 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 600 0 0 {name=ntn model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 570 0 0 {name=l63 lab=tailn}
C {lab_pin.sym} 380 600 0 0 {name=l64 lab=nb}
C {lab_pin.sym} 420 630 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l66 lab=vss}
T {nmos pair tail, 20 ua} 425 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 600 0 0 {name=nia model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 820 570 0 0 {name=l67 lab=db}
C {lab_pin.sym} 780 600 0 0 {name=l68 lab=vs}
C {lab_pin.sym} 820 630 0 0 {name=l69 lab=tailn}
C {lab_pin.sym} 820 600 0 0 {name=l70 lab=vss}
T {nmos pair: high vctrl, sparse for low vgs} 825 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 600 0 0 {name=nib model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1220 570 0 0 {name=l71 lab=g}
C {lab_pin.sym} 1180 600 0 0 {name=l72 lab=vctrl}
C {lab_pin.sym} 1220 630 0 0 {name=l73 lab=tailn}
C {lab_pin.sym} 1220 600 0 0 {name=l74 lab=vss}
T {matches ia} 1225 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 600 0 0 {name=pla model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1620 570 0 0 {name=l75 lab=db}
C {lab_pin.sym} 1580 600 0 0 {name=l76 lab=db}
C {lab_pin.sym} 1620 630 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1620 600 0 0 {name=l78 lab=vdd}
T {mirror load, 10 ua} 1625 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 600 0 0 {name=plb model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2020 570 0 0 {name=l79 lab=g}
C {lab_pin.sym} 1980 600 0 0 {name=l80 lab=db}
C {lab_pin.sym} 2020 630 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2020 600 0 0 {name=l82 lab=vdd}
T {matches la} 2025 640 0 0 0.15 0.15 {}
C {asap7/cap.sym} 2400 600 0 0 {name=Cw_iref value="\{cwire*cscale\}"}
C {lab_pin.sym} 2400 570 0 0 {name=l83 lab=iref}
C {lab_pin.sym} 2400 630 0 0 {name=l84 lab=vss}
C {asap7/cap.sym} 2800 600 0 0 {name=Cw_da value="\{cwire*cscale\}"}
C {lab_pin.sym} 2800 570 0 0 {name=l85 lab=da}
C {lab_pin.sym} 2800 630 0 0 {name=l86 lab=vss}
C {asap7/cap.sym} 0 900 0 0 {name=Cw_db value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 870 0 0 {name=l87 lab=db}
C {lab_pin.sym} 0 930 0 0 {name=l88 lab=vss}
C {asap7/cap.sym} 400 900 0 0 {name=Cw_g value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 870 0 0 {name=l89 lab=g}
C {lab_pin.sym} 400 930 0 0 {name=l90 lab=vss}
C {asap7/cap.sym} 800 900 0 0 {name=Cw_nb value="\{cwire*cscale\}"}
C {lab_pin.sym} 800 870 0 0 {name=l91 lab=nb}
C {lab_pin.sym} 800 930 0 0 {name=l92 lab=vss}
C {asap7/cap.sym} 1200 900 0 0 {name=Cw_tailn value="\{cwire*cscale\}"}
C {lab_pin.sym} 1200 870 0 0 {name=l93 lab=tailn}
C {lab_pin.sym} 1200 930 0 0 {name=l94 lab=vss}
C {asap7/cap.sym} 1600 900 0 0 {name=Cw_tailp value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 870 0 0 {name=l95 lab=tailp}
C {lab_pin.sym} 1600 930 0 0 {name=l96 lab=vss}
C {asap7/cap.sym} 2000 900 0 0 {name=Cw_vring value="\{cwire*cscale\}"}
C {lab_pin.sym} 2000 870 0 0 {name=l97 lab=vring}
C {lab_pin.sym} 2000 930 0 0 {name=l98 lab=vss}
C {asap7/cap.sym} 2400 900 0 0 {name=Cw_vs value="\{cwire*cscale\}"}
C {lab_pin.sym} 2400 870 0 0 {name=l99 lab=vs}
C {lab_pin.sym} 2400 930 0 0 {name=l100 lab=vss}
