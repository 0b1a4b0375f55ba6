v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 640 0 0 {name=p1 lab=en}
C {ipin.sym} -160 680 0 0 {name=p2 lab=enb}
C {ipin.sym} -160 720 0 0 {name=p3 lab=vctrl}
C {iopin.sym} -160 140 0 0 {name=p4 lab=iref}
C {opin.sym} 2620 200 0 0 {name=p5 lab=vring}
C {iopin.sym} -160 0 0 1 {name=p6 lab=vdd}
C {iopin.sym} -160 560 0 1 {name=p7 lab=vss}
C {asap7/pfet.sym} 80 80 2 1 {name=pd0 model=pmos_lvt l=40n nfin=4}
C {asap7/pfet.sym} 2400 80 2 1 {name=ps0 model=pmos_lvt l=40n nfin=190}
C {asap7/pfet.sym} 240 80 2 1 {name=poff0 model=pmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 1900 80 2 1 {name=ppass model=pmos_lvt l=40n nfin=32}
C {asap7/res.sym} 1920 330 0 0 {name=Rvi value="\{6.25k*rscale\}"}
C {asap7/pfet.sym} 2200 80 2 1 {name=psv model=pmos_lvt l=40n nfin=213}
C {asap7/pfet.sym} 1240 130 2 1 {name=poffg model=pmos_lvt l=20n nfin=2}
C {asap7/cap.sym} 1060 130 2 0 {name=Cc value="\{50f*cscale\}"}
C {asap7/cap.sym} 2520 230 0 0 {name=Cring value="\{500f*cscale\}"}
C {asap7/pfet.sym} 780 80 2 1 {name=ptp model=pmos_lvt l=40n nfin=4}
C {asap7/pfet.sym} 680 210 2 1 {name=pia model=pmos_lvt l=40n nfin=2}
C {asap7/pfet.sym} 920 210 2 0 {name=pib model=pmos_lvt l=40n nfin=2}
C {asap7/nfet.sym} 720 400 0 1 {name=nla model=nmos_lvt l=20n nfin=8}
C {asap7/nfet.sym} 880 400 0 0 {name=nlb model=nmos_lvt l=20n nfin=8}
C {asap7/pfet.sym} 380 80 2 1 {name=pbn model=pmos_lvt l=40n nfin=4}
C {asap7/nfet.sym} 380 450 0 0 {name=nbn model=nmos_lvt l=20n nfin=8}
C {asap7/nfet.sym} 500 450 0 0 {name=noffn model=nmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 1500 430 0 0 {name=ntn model=nmos_lvt l=20n nfin=8}
C {asap7/nfet.sym} 1640 300 0 1 {name=nia model=nmos_lvt l=20n nfin=16}
C {asap7/nfet.sym} 1400 300 0 0 {name=nib model=nmos_lvt l=20n nfin=16}
C {asap7/pfet.sym} 1600 80 2 1 {name=pla model=pmos_lvt l=20n nfin=16}
C {asap7/pfet.sym} 1440 80 2 0 {name=plb model=pmos_lvt l=20n nfin=16}
C {asap7/cap.sym} 0 820 0 0 {name=Cw_iref value="\{cwire*cscale\}"}
C {asap7/cap.sym} 160 820 0 0 {name=Cw_da value="\{cwire*cscale\}"}
C {asap7/cap.sym} 320 820 0 0 {name=Cw_db value="\{cwire*cscale\}"}
C {asap7/cap.sym} 480 820 0 0 {name=Cw_g value="\{cwire*cscale\}"}
C {asap7/cap.sym} 640 820 0 0 {name=Cw_nb value="\{cwire*cscale\}"}
C {asap7/cap.sym} 800 820 0 0 {name=Cw_tailn value="\{cwire*cscale\}"}
C {asap7/cap.sym} 960 820 0 0 {name=Cw_tailp value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1120 820 0 0 {name=Cw_vring value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1280 820 0 0 {name=Cw_vs value="\{cwire*cscale\}"}
C {lab_pin.sym} 100 80 0 1 {name=l1 lab=vdd}
T {tail master: 20 ua from the bias} 105 102 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 80 0 1 {name=l2 lab=vdd}
T {off when en low} 265 102 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 80 0 0 {name=l3 lab=en}
C {lab_pin.sym} 400 80 0 1 {name=l4 lab=vdd}
T {nmos tail bias, 20 ua} 405 102 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 450 0 1 {name=l5 lab=vss}
T {tail master} 405 472 0 0 0.15 0.15 {}
C {lab_wire.sym} 400 250 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 520 450 0 1 {name=l7 lab=vss}
T {off when en low} 525 472 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 450 0 0 {name=l8 lab=enb}
C {lab_pin.sym} 800 80 0 1 {name=l9 lab=vdd}
T {pmos pair tail, 20 ua: g settles within 2 ns of en} 805 102 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 80 0 0 {name=l10 lab=iref}
C {lab_wire.sym} 750 150 0 0 {name=l11 lab=tailp}
C {lab_pin.sym} 700 210 0 1 {name=l12 lab=vdd}
T {pmos pair: low vctrl, dense so its tail sits above g} 470 262 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 210 0 0 {name=l13 lab=vdd}
T {matches ia} 945 232 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 210 0 0 {name=l14 lab=vs}
C {lab_pin.sym} 940 210 0 1 {name=l15 lab=vctrl}
C {lab_pin.sym} 700 400 0 0 {name=l16 lab=vss}
T {mirror load, 10 ua} 560 452 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 400 0 1 {name=l17 lab=vss}
T {matches la} 905 422 0 0 0.15 0.15 {}
C {lab_wire.sym} 700 300 0 0 {name=l18 lab=da}
C {lab_pin.sym} 1420 80 0 0 {name=l19 lab=vdd}
T {matches la} 1465 102 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 80 0 1 {name=l20 lab=vdd}
T {mirror load, 10 ua} 1625 102 0 0 0.15 0.15 {}
C {lab_wire.sym} 1620 150 0 0 {name=l21 lab=db}
C {lab_pin.sym} 1420 300 0 1 {name=l22 lab=vss}
T {matches ia} 1425 322 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 300 0 0 {name=l23 lab=vss}
T {nmos pair: high vctrl, sparse for low vgs} 1665 322 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 300 0 0 {name=l24 lab=vctrl}
C {lab_pin.sym} 1660 300 0 1 {name=l25 lab=vs}
C {lab_pin.sym} 1520 430 0 1 {name=l26 lab=vss}
T {nmos pair tail, 20 ua} 1525 452 0 0 0.15 0.15 {}
C {lab_wire.sym} 1470 360 0 0 {name=l27 lab=tailn}
C {lab_pin.sym} 1480 430 0 0 {name=l28 lab=nb}
C {lab_wire.sym} 1060 260 0 0 {name=l29 lab=g}
T {dominant pole of the v-to-i loop} 1080 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 130 0 1 {name=l30 lab=vdd}
T {off when en low} 1265 152 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 130 0 0 {name=l31 lab=en}
C {lab_pin.sym} 1920 80 0 1 {name=l32 lab=vdd}
T {forces vctrl across r_vi at the density of psv, 32 fins so its noise is small in the 6.7:1 copy} 1925 102 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 80 0 0 {name=l33 lab=g}
T {r_vi: 52 ua at 0.325 v} 1935 342 0 0 0.15 0.15 {}
C {lab_wire.sym} 1920 200 0 0 {name=l34 lab=vs}
C {lab_pin.sym} 2220 80 0 1 {name=l35 lab=vdd}
T {v-to-i into the ring: 6.7 times ppass} 2225 102 0 0 0.15 0.15 {}
C {lab_pin.sym} 2180 80 0 0 {name=l36 lab=g}
C {lab_pin.sym} 2420 80 0 1 {name=l37 lab=vdd}
T {i0 into the ring: 5 times pring, about 0.8 ma} 2425 102 0 0 0.15 0.15 {}
C {lab_pin.sym} 2380 80 0 0 {name=l38 lab=ring_gate}
T {rail decoupling} 2535 242 0 0 0.15 0.15 {}
T {wire load on every local net} 0 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 790 0 1 {name=l39 lab=iref}
C {lab_pin.sym} 160 790 0 1 {name=l40 lab=da}
C {lab_pin.sym} 320 790 0 1 {name=l41 lab=db}
C {lab_pin.sym} 480 790 0 1 {name=l42 lab=g}
C {lab_pin.sym} 640 790 0 1 {name=l43 lab=nb}
C {lab_pin.sym} 800 790 0 1 {name=l44 lab=tailn}
C {lab_pin.sym} 960 790 0 1 {name=l45 lab=tailp}
C {lab_pin.sym} 1120 790 0 1 {name=l46 lab=vring}
C {lab_pin.sym} 1280 790 0 1 {name=l47 lab=vs}
C {lab_pin.sym} -40 850 0 0 {name=l48 lab=vss}
C {asap7/pfet.sym} 2880 80 2 1 {name=ptail_ring model=pmos_lvt l=40n nfin=32}
C {asap7/pfet.sym} 2780 210 2 1 {name=pin_sense model=pmos_lvt l=40n nfin=32}
C {asap7/pfet.sym} 3020 210 2 0 {name=pin_ref model=pmos_lvt l=40n nfin=32}
C {asap7/nfet.sym} 2820 400 0 1 {name=nload_diode model=nmos_lvt l=20n nfin=32}
C {asap7/nfet.sym} 2980 400 0 0 {name=nload_out model=nmos_lvt l=20n nfin=32}
C {asap7/pfet.sym} 3320 80 2 1 {name=pring model=pmos_lvt l=40n nfin=38}
C {asap7/res.sym} 3340 330 0 0 {name=Rring value="\{1.096k*rscale\}"}
C {asap7/pfet.sym} 3140 130 2 1 {name=poff_ring model=pmos_lvt l=20n nfin=2}
C {asap7/res.sym} 3600 130 0 0 {name=Rref_top value="\{5k*rscale\}"}
C {asap7/res.sym} 3600 270 0 0 {name=Rref_bottom value="\{2k*rscale\}"}
C {asap7/nfet.sym} 3580 400 0 0 {name=nsw_ring model=nmos_lvt l=20n nfin=40}
C {asap7/cap.sym} 1440 820 0 0 {name=Cw_ring_gate value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1600 820 0 0 {name=Cw_ring_tail value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1760 820 0 0 {name=Cw_ring_mirror value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1920 820 0 0 {name=Cw_ring_sense value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2080 820 0 0 {name=Cw_ring_vref value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2240 820 0 0 {name=Cw_ring_switch value="\{cwire*cscale\}"}
T {ring reference: vdd/3.5 forced across r_ring, copied 5:1 into the ring as i0} 2760 -60 0 0 0.2 0.2 {}
T {its own divider, amplifier and pass device keep the bias master's noise off i0} 2760 -35 0 0 0.15 0.15 {}
C {lab_pin.sym} 2860 80 0 0 {name=l49 lab=iref}
C {lab_pin.sym} 2900 80 0 1 {name=l50 lab=vdd}
T {160 ua tail from iref: the amplifier's noise falls with its current} 2905 102 0 0 0.15 0.15 {}
C {lab_wire.sym} 2850 150 0 0 {name=l51 lab=ring_tail}
C {lab_pin.sym} 2760 210 0 0 {name=l52 lab=ring_sense}
C {lab_pin.sym} 2800 210 0 1 {name=l53 lab=vdd}
T {pmos pair for the 0.2 v input, wide for low noise} 2580 262 0 0 0.15 0.15 {}
C {lab_pin.sym} 3040 210 0 1 {name=l54 lab=ring_vref}
C {lab_pin.sym} 3000 210 0 0 {name=l55 lab=vdd}
T {matches pin_sense} 3045 232 0 0 0.15 0.15 {}
C {lab_pin.sym} 2800 400 0 0 {name=l56 lab=vss}
T {mirror load: 32 fins hold its vgs below ring_gate, so the output stays saturated} 2520 452 0 0 0.15 0.15 {}
C {lab_pin.sym} 3000 400 0 1 {name=l57 lab=vss}
T {matches nload_diode} 3005 422 0 0 0.15 0.15 {}
C {lab_wire.sym} 2800 300 0 0 {name=l58 lab=ring_mirror}
C {lab_wire.sym} 3100 320 0 0 {name=l59 lab=ring_gate}
C {lab_pin.sym} 3120 130 0 0 {name=l60 lab=en}
C {lab_pin.sym} 3160 130 0 1 {name=l61 lab=vdd}
T {off when en low} 3165 152 0 0 0.15 0.15 {}
C {lab_pin.sym} 3340 80 0 1 {name=l62 lab=vdd}
T {190 ua at the density of ps0, large so its noise is small in the 5:1 copy} 3345 102 0 0 0.15 0.15 {}
C {lab_wire.sym} 3340 200 0 0 {name=l63 lab=ring_sense}
T {r_ring: i0 as the bias chain gave it at tt} 3355 342 0 0 0.15 0.15 {}
T {0.2 v at 0.7 v, 5k:2k for low noise} 3615 142 0 0 0.15 0.15 {}
C {lab_wire.sym} 3600 200 0 0 {name=l64 lab=ring_vref}
C {lab_wire.sym} 3600 335 0 0 {name=l65 lab=ring_switch}
C {lab_pin.sym} 3560 400 0 0 {name=l66 lab=en}
C {lab_pin.sym} 3600 400 0 1 {name=l67 lab=vss}
T {divider off with en, 40 fins as the bias's 4 at ten times the current} 3625 422 0 0 0.15 0.15 {}
C {lab_pin.sym} 1440 790 0 1 {name=l68 lab=ring_gate}
C {lab_pin.sym} 1600 790 0 1 {name=l69 lab=ring_tail}
C {lab_pin.sym} 1760 790 0 1 {name=l70 lab=ring_mirror}
C {lab_pin.sym} 1920 790 0 1 {name=l71 lab=ring_sense}
C {lab_pin.sym} 2080 790 0 1 {name=l72 lab=ring_vref}
C {lab_pin.sym} 2240 790 0 1 {name=l73 lab=ring_switch}
N -160 0 2420 0 {}
N -160 560 2520 560 {}
N 100 50 100 0 {}
N 60 80 40 80 {}
N 40 80 40 140 {}
N 100 110 100 140 {}
N -160 140 40 140 {}
N 40 140 100 140 {}
N 100 140 260 140 {}
N 260 140 340 140 {}
N 340 140 340 80 {}
N 260 50 260 0 {}
N 260 110 260 140 {}
N 340 80 360 80 {}
N 400 50 400 0 {}
N 400 110 400 420 {}
N 360 450 340 450 {}
N 340 450 340 380 {}
N 340 380 400 380 {}
N 400 480 400 560 {}
N 520 420 520 380 {}
N 520 380 400 380 {}
N 520 480 520 560 {}
N 800 50 800 0 {}
N 800 110 800 150 {}
N 700 150 900 150 {}
N 700 150 700 180 {}
N 900 150 900 180 {}
N 700 240 700 370 {}
N 900 240 900 370 {}
N 740 400 860 400 {}
N 700 300 770 300 {}
N 770 300 770 400 {}
N 700 430 700 560 {}
N 900 430 900 560 {}
N 1420 50 1420 0 {}
N 1620 50 1620 0 {}
N 1460 80 1580 80 {}
N 1620 150 1540 150 {}
N 1540 150 1540 80 {}
N 1420 110 1420 270 {}
N 1620 110 1620 270 {}
N 1420 330 1420 360 {}
N 1420 360 1620 360 {}
N 1620 360 1620 330 {}
N 1520 360 1520 400 {}
N 1520 460 1520 560 {}
N 900 320 1060 320 {}
N 1060 320 1060 160 {}
N 1060 190 1420 190 {}
N 1060 100 1060 0 {}
N 1260 100 1260 0 {}
N 1260 160 1260 190 {}
N 1920 50 1920 0 {}
N 1920 110 1920 300 {}
N 1920 360 1920 560 {}
N 2220 50 2220 0 {}
N 2420 50 2420 0 {}
N 2220 110 2220 200 {}
N 2220 200 2420 200 {}
N 2420 200 2620 200 {}
N 2420 110 2420 200 {}
N 2520 260 2520 560 {}
N -40 850 1280 850 {}
N 2420 0 3600 0 {}
N 2520 560 3600 560 {}
N 2900 50 2900 0 {}
N 2900 110 2900 150 {}
N 2800 150 3000 150 {}
N 2800 150 2800 180 {}
N 3000 150 3000 180 {}
N 2800 240 2800 370 {}
N 3000 240 3000 370 {}
N 2840 400 2960 400 {}
N 2800 300 2870 300 {}
N 2870 300 2870 400 {}
N 2800 430 2800 560 {}
N 3000 430 3000 560 {}
N 3000 320 3300 320 {}
N 3300 320 3300 80 {}
N 3160 100 3160 0 {}
N 3160 160 3160 320 {}
N 3340 50 3340 0 {}
N 3340 110 3340 300 {}
N 3340 360 3340 560 {}
N 3600 0 3600 100 {}
N 3600 160 3600 240 {}
N 3600 300 3600 370 {}
N 3600 430 3600 560 {}
N 1280 850 2240 850 {}
