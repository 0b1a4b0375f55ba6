v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=up}
C {ipin.sym} -600 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -600 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -600 120 0 0 {name=p4 lab=dnb}
C {ipin.sym} -600 160 0 0 {name=p5 lab=en}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vctrl}
C {iopin.sym} -600 240 0 0 {name=p7 lab=dummy}
C {opin.sym} -600 280 0 0 {name=p8 lab=vctrl_avg}
C {ipin.sym} -600 320 0 0 {name=p9 lab=balance}
C {iopin.sym} -600 360 0 0 {name=p10 lab=isnk_cp}
C {iopin.sym} -600 400 0 0 {name=p11 lab=isrc_cp}
C {iopin.sym} -600 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 480 0 0 {name=p13 lab=vss}
C {asap7/res.sym} 0 50 0 0 {name=Rup_ref value="\{3.5k*rscale\}"}
N 0 0 0 20 {}
N 0 80 0 100 {}
T {70 mV at 20 uA} 25 38 0 0 0.15 0.15 {}
C {asap7/pfet.sym} -20 150 2 1 {name=up_ref model=pmos_lvt l=40n nfin=400}
C {lab_pin.sym} 0 150 0 1 {name=l1 lab=vdd}
N -40 150 -60 150 {}
N -60 150 -60 200 {}
N -60 200 0 200 {}
N 0 100 0 120 {}
N 0 180 0 200 {}
T {400 fins: 1/4 of the up source} 25 138 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 0 100 0 1 {name=l3 lab=up_ref}
C {lab_pin.sym} 0 200 0 1 {name=l4 lab=isnk_cp}
C {asap7/pfet.sym} 480 250 2 1 {name=up_pass model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 500 250 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 460 250 0 0 {name=l6 lab=enb}
N 500 200 500 220 {}
N 500 280 500 300 {}
T {2 fins: gate line, no dc current} 525 238 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 300 0 1 {name=l7 lab=up_gate}
C {asap7/pfet.sym} 780 250 2 1 {name=up_off model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 250 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 760 250 0 0 {name=l9 lab=en}
N 800 200 800 220 {}
N 800 280 800 300 {}
T {2 fins: turns the up source off} 825 238 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 200 0 1 {name=l10 lab=vdd}
N 0 200 500 200 {}
N 500 300 800 300 {}
N 800 300 1100 300 {}
N 1100 300 1100 150 {}
N 1100 150 1160 150 {}
C {asap7/nfet.sym} -20 450 0 0 {name=dn_ref model=nmos_lvt l=40n nfin=400}
C {lab_pin.sym} 0 450 0 1 {name=l11 lab=vss}
N -40 450 -60 450 {}
N -60 450 -60 400 {}
N -60 400 0 400 {}
N 0 400 0 420 {}
N 0 480 0 500 {}
T {400 fins: 1/3 of the dn source} 25 438 0 0 0.15 0.15 {}
C {asap7/res.sym} 0 550 0 0 {name=Rdn_ref value="\{3.5k*rscale\}"}
N 0 500 0 520 {}
N 0 580 0 600 {}
T {70 mV at 20 uA} 25 538 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 400 0 1 {name=l12 lab=isrc_cp}
C {lab_pin.sym} 0 500 0 1 {name=l13 lab=dn_ref}
C {lab_pin.sym} 0 600 0 1 {name=l14 lab=vss}
C {asap7/nfet.sym} 480 450 2 1 {name=dn_pass model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 500 450 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 460 450 0 0 {name=l16 lab=en}
N 500 400 500 420 {}
N 500 480 500 500 {}
T {2 fins: gate line, no dc current} 525 438 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 500 0 1 {name=l17 lab=dn_gate}
C {asap7/nfet.sym} 780 550 0 0 {name=dn_off model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 550 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 760 550 0 0 {name=l19 lab=enb}
N 800 500 800 520 {}
N 800 580 800 600 {}
T {2 fins: turns the dn source off} 825 538 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 600 0 1 {name=l20 lab=vss}
N 0 400 500 400 {}
N 500 500 800 500 {}
N 800 500 1100 500 {}
N 1100 500 1100 450 {}
N 1100 450 1160 450 {}
C {asap7/res.sym} 1200 50 0 0 {name=Rup value="\{875*rscale\}"}
N 1200 0 1200 20 {}
N 1200 80 1200 100 {}
T {70 mV at 80 uA} 1225 38 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1180 150 2 1 {name=up_src model=pmos_lvt l=40n nfin=1600}
C {lab_pin.sym} 1200 150 0 1 {name=l21 lab=vdd}
N 1200 100 1200 120 {}
N 1200 180 1200 200 {}
T {1600 fins: 80 uA, low vt mismatch, 4:1 mirror; l=40n: two thirds of the drain sensitivity of l=20n at 0.15 V} 1225 138 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 0 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1200 100 0 1 {name=l23 lab=up_deg}
C {lab_pin.sym} 1200 200 0 1 {name=l24 lab=up_drain}
C {asap7/nfet.sym} 1180 450 0 0 {name=dn_src model=nmos_lvt l=40n nfin=1200}
C {lab_pin.sym} 1200 450 0 1 {name=l25 lab=vss}
N 1200 400 1200 420 {}
N 1200 480 1200 500 {}
T {1200 fins: 60 uA, low vt mismatch, 3:1 mirror; l=40n: two thirds of the drain sensitivity of l=20n at 0.15 V} 1225 438 0 0 0.15 0.15 {}
C {asap7/res.sym} 1200 550 0 0 {name=Rdn value="\{1.1667k*rscale\}"}
N 1200 500 1200 520 {}
N 1200 580 1200 600 {}
T {70 mV at 60 uA} 1225 538 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 400 0 1 {name=l26 lab=dn_drain}
C {lab_pin.sym} 1200 500 0 1 {name=l27 lab=dn_deg}
C {lab_pin.sym} 1200 600 0 1 {name=l28 lab=vss}
C {asap7/nfet.sym} 1480 450 0 0 {name=balance model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1500 450 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1460 450 0 0 {name=l30 lab=balance}
N 1500 400 1500 420 {}
N 1500 480 1500 500 {}
T {16 fins: its gate sits at 0.25 to 0.35 V over corners and samples, where the amplifier output has range} 1525 438 0 0 0.15 0.15 {}
C {asap7/res.sym} 1500 550 0 0 {name=Rbalance value="\{1k*rscale\}"}
N 1500 500 1500 520 {}
N 1500 580 1500 600 {}
T {20 mV at 20 uA, keeps headroom at 0.20 V} 1525 538 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 500 0 1 {name=l31 lab=balance_deg}
C {lab_pin.sym} 1500 600 0 1 {name=l32 lab=vss}
C {asap7/nfet.sym} 1880 250 2 1 {name=up_out_n model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1900 250 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1860 250 0 0 {name=l34 lab=up}
N 1900 200 1900 220 {}
N 1900 280 1900 300 {}
T {32 fins: 20 mV drop at 80 uA, tg for 0.2 to 0.45 v} 1925 238 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1880 350 0 0 {name=dn_out_n model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1900 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1860 350 0 0 {name=l36 lab=dn}
N 1900 300 1900 320 {}
N 1900 380 1900 400 {}
C {lab_pin.sym} 1900 300 0 1 {name=l37 lab=vctrl}
C {asap7/pfet.sym} 2180 250 2 1 {name=up_out_p model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2200 250 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 2160 250 0 0 {name=l39 lab=upb}
N 2200 200 2200 220 {}
N 2200 280 2200 300 {}
C {asap7/pfet.sym} 2180 350 0 0 {name=dn_out_p model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2200 350 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2160 350 0 0 {name=l41 lab=dnb}
N 2200 300 2200 320 {}
N 2200 380 2200 400 {}
C {asap7/nfet.sym} 2480 250 2 1 {name=up_dum_n model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2500 250 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2460 250 0 0 {name=l43 lab=upb}
N 2500 200 2500 220 {}
N 2500 280 2500 300 {}
T {dummy branch takes the current while the output is off} 2525 238 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2480 350 0 0 {name=dn_dum_n model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2500 350 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2460 350 0 0 {name=l45 lab=dnb}
N 2500 300 2500 320 {}
N 2500 380 2500 400 {}
C {lab_pin.sym} 2500 300 0 1 {name=l46 lab=dummy}
C {asap7/pfet.sym} 2780 250 2 1 {name=up_dum_p model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2800 250 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2760 250 0 0 {name=l48 lab=up}
N 2800 200 2800 220 {}
N 2800 280 2800 300 {}
C {asap7/pfet.sym} 2780 350 0 0 {name=dn_dum_p model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2800 350 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2760 350 0 0 {name=l50 lab=dn}
N 2800 300 2800 320 {}
N 2800 380 2800 400 {}
N 1200 200 1900 200 {}
N 1900 200 2200 200 {}
N 2200 200 2500 200 {}
N 2500 200 2800 200 {}
N 1200 400 1500 400 {}
N 1500 400 1900 400 {}
N 1900 400 2200 400 {}
N 2200 400 2500 400 {}
N 2500 400 2800 400 {}
N 1900 300 2200 300 {}
N 2500 300 2800 300 {}
C {asap7/res.sym} 3200 350 0 0 {name=Rsense value="\{50k*rscale\}"}
N 3200 300 3200 320 {}
N 3200 380 3200 400 {}
T {clamp follows mean vctrl, not ripple} 3225 338 0 0 0.15 0.15 {}
C {asap7/cap.sym} 3200 450 0 0 {name=Csense value="\{0.5p*cscale\}"}
N 3200 400 3200 420 {}
N 3200 480 3200 500 {}
T {25 ns with rsense} 3225 438 0 0 0.15 0.15 {}
C {lab_pin.sym} 3200 300 0 1 {name=l51 lab=vctrl}
C {lab_pin.sym} 3200 400 0 1 {name=l52 lab=vctrl_avg}
C {lab_pin.sym} 3200 500 0 1 {name=l53 lab=vss}
C {asap7/cap.sym} 3600 350 0 0 {name=Cdummy value="\{10p*cscale\}"}
N 3600 300 3600 320 {}
N 3600 380 3600 400 {}
T {dominant pole of the clamp loop, absorbs switch kicks} 3625 338 0 0 0.15 0.15 {}
C {lab_pin.sym} 3600 300 0 1 {name=l54 lab=dummy}
C {lab_pin.sym} 3600 400 0 1 {name=l55 lab=vss}
C {asap7/pfet.sym} 3880 50 2 1 {name=enp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3900 50 0 1 {name=l56 lab=vdd}
N 3900 0 3900 20 {}
N 3900 80 3900 100 {}
T {2 fins: enable complement} 3925 38 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3880 150 0 0 {name=enn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3900 150 0 1 {name=l57 lab=vss}
N 3900 100 3900 120 {}
N 3900 180 3900 200 {}
C {lab_pin.sym} 3900 0 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 3900 100 0 1 {name=l59 lab=enb}
C {lab_pin.sym} 3900 200 0 1 {name=l60 lab=vss}
N 3860 50 3860 100 {}
N 3860 100 3860 150 {}
N 3860 100 3820 100 {}
C {lab_pin.sym} 3820 100 0 0 {name=l61 lab=en}
C {asap7/cap.sym} 0 1000 0 0 {name=Cw_enb value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 970 0 0 {name=l62 lab=enb}
C {lab_pin.sym} 0 1030 0 0 {name=l63 lab=vss}
C {asap7/cap.sym} 120 1000 0 0 {name=Cw_up_ref value="\{cwire*cscale\}"}
C {lab_pin.sym} 120 970 0 0 {name=l64 lab=up_ref}
C {lab_pin.sym} 120 1030 0 0 {name=l65 lab=vss}
C {asap7/cap.sym} 240 1000 0 0 {name=Cw_isnk_cp value="\{cwire*cscale\}"}
C {lab_pin.sym} 240 970 0 0 {name=l66 lab=isnk_cp}
C {lab_pin.sym} 240 1030 0 0 {name=l67 lab=vss}
C {asap7/cap.sym} 360 1000 0 0 {name=Cw_up_gate value="\{cwire*cscale\}"}
C {lab_pin.sym} 360 970 0 0 {name=l68 lab=up_gate}
C {lab_pin.sym} 360 1030 0 0 {name=l69 lab=vss}
C {asap7/cap.sym} 480 1000 0 0 {name=Cw_up_deg value="\{cwire*cscale\}"}
C {lab_pin.sym} 480 970 0 0 {name=l70 lab=up_deg}
C {lab_pin.sym} 480 1030 0 0 {name=l71 lab=vss}
C {asap7/cap.sym} 600 1000 0 0 {name=Cw_up_drain value="\{cwire*cscale\}"}
C {lab_pin.sym} 600 970 0 0 {name=l72 lab=up_drain}
C {lab_pin.sym} 600 1030 0 0 {name=l73 lab=vss}
C {asap7/cap.sym} 720 1000 0 0 {name=Cw_dn_ref value="\{cwire*cscale\}"}
C {lab_pin.sym} 720 970 0 0 {name=l74 lab=dn_ref}
C {lab_pin.sym} 720 1030 0 0 {name=l75 lab=vss}
C {asap7/cap.sym} 840 1000 0 0 {name=Cw_isrc_cp value="\{cwire*cscale\}"}
C {lab_pin.sym} 840 970 0 0 {name=l76 lab=isrc_cp}
C {lab_pin.sym} 840 1030 0 0 {name=l77 lab=vss}
C {asap7/cap.sym} 960 1000 0 0 {name=Cw_dn_gate value="\{cwire*cscale\}"}
C {lab_pin.sym} 960 970 0 0 {name=l78 lab=dn_gate}
C {lab_pin.sym} 960 1030 0 0 {name=l79 lab=vss}
C {asap7/cap.sym} 1080 1000 0 0 {name=Cw_dn_deg value="\{cwire*cscale\}"}
C {lab_pin.sym} 1080 970 0 0 {name=l80 lab=dn_deg}
C {lab_pin.sym} 1080 1030 0 0 {name=l81 lab=vss}
C {asap7/cap.sym} 0 1140 0 0 {name=Cw_dn_drain value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1110 0 0 {name=l82 lab=dn_drain}
C {lab_pin.sym} 0 1170 0 0 {name=l83 lab=vss}
C {asap7/cap.sym} 120 1140 0 0 {name=Cw_balance_deg value="\{cwire*cscale\}"}
C {lab_pin.sym} 120 1110 0 0 {name=l84 lab=balance_deg}
C {lab_pin.sym} 120 1170 0 0 {name=l85 lab=vss}
C {asap7/cap.sym} 240 1140 0 0 {name=Cw_vctrl value="\{cwire*cscale\}"}
C {lab_pin.sym} 240 1110 0 0 {name=l86 lab=vctrl}
C {lab_pin.sym} 240 1170 0 0 {name=l87 lab=vss}
C {asap7/cap.sym} 360 1140 0 0 {name=Cw_dummy value="\{cwire*cscale\}"}
C {lab_pin.sym} 360 1110 0 0 {name=l88 lab=dummy}
C {lab_pin.sym} 360 1170 0 0 {name=l89 lab=vss}
C {asap7/cap.sym} 480 1140 0 0 {name=Cw_vctrl_avg value="\{cwire*cscale\}"}
C {lab_pin.sym} 480 1110 0 0 {name=l90 lab=vctrl_avg}
C {lab_pin.sym} 480 1170 0 0 {name=l91 lab=vss}
