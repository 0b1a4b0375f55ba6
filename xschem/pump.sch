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
C {lab_pin.sym} 1160 150 0 0 {name=l5 lab=isnk_cp}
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
C {lab_pin.sym} 1160 450 0 0 {name=l15 lab=isrc_cp}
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
C {lab_pin.sym} 1860 250 0 0 {name=l34 lab=up_sw}
N 1900 200 1900 220 {}
N 1900 280 1900 300 {}
T {32 fins: 20 mV drop at 80 uA, tg for 0.2 to 0.45 v} 1925 238 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1880 350 0 0 {name=dn_out_n model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1900 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1860 350 0 0 {name=l36 lab=dn_sw}
N 1900 300 1900 320 {}
N 1900 380 1900 400 {}
C {lab_pin.sym} 1900 300 0 1 {name=l37 lab=vctrl}
C {asap7/pfet.sym} 2180 250 2 1 {name=up_out_p model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2200 250 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 2160 250 0 0 {name=l39 lab=upb_sw}
N 2200 200 2200 220 {}
N 2200 280 2200 300 {}
C {asap7/pfet.sym} 2180 350 0 0 {name=dn_out_p model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2200 350 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2160 350 0 0 {name=l41 lab=dnb_sw}
N 2200 300 2200 320 {}
N 2200 380 2200 400 {}
C {asap7/nfet.sym} 2480 250 2 1 {name=up_dum_n model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2500 250 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2460 250 0 0 {name=l43 lab=upb_sw}
N 2500 200 2500 220 {}
N 2500 280 2500 300 {}
T {dummy branch takes the current while the output is off} 2525 238 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2480 350 0 0 {name=dn_dum_n model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2500 350 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2460 350 0 0 {name=l45 lab=dnb_sw}
N 2500 300 2500 320 {}
N 2500 380 2500 400 {}
C {lab_pin.sym} 2500 300 0 1 {name=l46 lab=dummy}
C {asap7/pfet.sym} 2780 250 2 1 {name=up_dum_p model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2800 250 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2760 250 0 0 {name=l48 lab=up_sw}
N 2800 200 2800 220 {}
N 2800 280 2800 300 {}
C {asap7/pfet.sym} 2780 350 0 0 {name=dn_dum_p model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2800 350 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2760 350 0 0 {name=l50 lab=dn_sw}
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
C {asap7/pfet.sym} 3880 50 2 1 {name=enp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3900 50 0 1 {name=l56 lab=vdd}
N 3900 0 3900 20 {}
N 3900 80 3900 100 {}
T {4 fins: drives 56 fins of pass and park gates} 3925 38 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3880 150 0 0 {name=enn model=nmos_lvt l=20n nfin=4}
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
C {asap7/nfet.sym} 4280 50 0 0 {name=up_pass_n model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 4300 50 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 4260 50 0 0 {name=l102 lab=en}
N 4300 0 4300 20 {}
N 4300 80 4300 100 {}
C {lab_pin.sym} 4300 0 0 1 {name=l103 lab=up}
C {lab_pin.sym} 4300 100 0 1 {name=l104 lab=up_sw}
T {12 fins: passes the detector edge to 64 switch fins, same delay on all four paths} 4325 38 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4280 250 2 1 {name=up_pass_p model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 4300 250 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 4260 250 0 0 {name=l106 lab=enb}
N 4300 200 4300 220 {}
N 4300 280 4300 300 {}
C {lab_pin.sym} 4300 200 0 1 {name=l107 lab=up}
C {lab_pin.sym} 4300 300 0 1 {name=l108 lab=up_sw}
T {12 fins: passes the detector edge to 64 switch fins, same delay on all four paths} 4325 238 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4280 450 0 0 {name=up_park model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 4300 450 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 4260 450 0 0 {name=l110 lab=enb}
N 4300 400 4300 420 {}
N 4300 480 4300 500 {}
C {lab_pin.sym} 4300 400 0 1 {name=l111 lab=up_sw}
C {lab_pin.sym} 4300 500 0 1 {name=l112 lab=vss}
T {4 fins: parks the switch gate while the pass gate is off, no dc current} 4325 438 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4980 50 0 0 {name=upb_pass_n model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 5000 50 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 4960 50 0 0 {name=l114 lab=en}
N 5000 0 5000 20 {}
N 5000 80 5000 100 {}
C {lab_pin.sym} 5000 0 0 1 {name=l115 lab=upb}
C {lab_pin.sym} 5000 100 0 1 {name=l116 lab=upb_sw}
T {12 fins: passes the detector edge to 64 switch fins, same delay on all four paths} 5025 38 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4980 250 2 1 {name=upb_pass_p model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 5000 250 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 4960 250 0 0 {name=l118 lab=enb}
N 5000 200 5000 220 {}
N 5000 280 5000 300 {}
C {lab_pin.sym} 5000 200 0 1 {name=l119 lab=upb}
C {lab_pin.sym} 5000 300 0 1 {name=l120 lab=upb_sw}
T {12 fins: passes the detector edge to 64 switch fins, same delay on all four paths} 5025 238 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4980 450 2 1 {name=upb_park model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 5000 450 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 4960 450 0 0 {name=l122 lab=en}
N 5000 400 5000 420 {}
N 5000 480 5000 500 {}
C {lab_pin.sym} 5000 400 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 5000 500 0 1 {name=l124 lab=upb_sw}
T {4 fins: parks the switch gate while the pass gate is off, no dc current} 5025 438 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 5680 50 0 0 {name=dn_pass_n model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 5700 50 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 5660 50 0 0 {name=l126 lab=en}
N 5700 0 5700 20 {}
N 5700 80 5700 100 {}
C {lab_pin.sym} 5700 0 0 1 {name=l127 lab=dn}
C {lab_pin.sym} 5700 100 0 1 {name=l128 lab=dn_sw}
T {12 fins: passes the detector edge to 64 switch fins, same delay on all four paths} 5725 38 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 5680 250 2 1 {name=dn_pass_p model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 5700 250 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 5660 250 0 0 {name=l130 lab=enb}
N 5700 200 5700 220 {}
N 5700 280 5700 300 {}
C {lab_pin.sym} 5700 200 0 1 {name=l131 lab=dn}
C {lab_pin.sym} 5700 300 0 1 {name=l132 lab=dn_sw}
T {12 fins: passes the detector edge to 64 switch fins, same delay on all four paths} 5725 238 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 5680 450 0 0 {name=dn_park model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 5700 450 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 5660 450 0 0 {name=l134 lab=enb}
N 5700 400 5700 420 {}
N 5700 480 5700 500 {}
C {lab_pin.sym} 5700 400 0 1 {name=l135 lab=dn_sw}
C {lab_pin.sym} 5700 500 0 1 {name=l136 lab=vss}
T {4 fins: parks the switch gate while the pass gate is off, no dc current} 5725 438 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 6380 50 0 0 {name=dnb_pass_n model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 6400 50 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 6360 50 0 0 {name=l138 lab=en}
N 6400 0 6400 20 {}
N 6400 80 6400 100 {}
C {lab_pin.sym} 6400 0 0 1 {name=l139 lab=dnb}
C {lab_pin.sym} 6400 100 0 1 {name=l140 lab=dnb_sw}
T {12 fins: passes the detector edge to 64 switch fins, same delay on all four paths} 6425 38 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 6380 250 2 1 {name=dnb_pass_p model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 6400 250 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 6360 250 0 0 {name=l142 lab=enb}
N 6400 200 6400 220 {}
N 6400 280 6400 300 {}
C {lab_pin.sym} 6400 200 0 1 {name=l143 lab=dnb}
C {lab_pin.sym} 6400 300 0 1 {name=l144 lab=dnb_sw}
T {12 fins: passes the detector edge to 64 switch fins, same delay on all four paths} 6425 238 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 6380 450 2 1 {name=dnb_park model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 6400 450 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 6360 450 0 0 {name=l146 lab=en}
N 6400 400 6400 420 {}
N 6400 480 6400 500 {}
C {lab_pin.sym} 6400 400 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 6400 500 0 1 {name=l148 lab=dnb_sw}
T {4 fins: parks the switch gate while the pass gate is off, no dc current} 6425 438 0 0 0.15 0.15 {}
T {while en is low the pass gates cut the detector off and the park devices steer both sources into the dummy, where they keep running and the clamp holds the dummy at vctrl, so no source drain floats against vctrl} 4300 -200 0 0 0.2 0.2 {}
T {parked levels equal the detector's idle outputs, so the enable moves no switch gate; pass gates rather than gating logic keep up and upb aligned as the detector gives them} 4300 -160 0 0 0.2 0.2 {}
C {asap7/cap.sym} 0 1280 0 0 {name=Cw_up_sw value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1250 0 0 {name=l149 lab=up_sw}
C {lab_pin.sym} 0 1310 0 0 {name=l150 lab=vss}
C {asap7/cap.sym} 120 1280 0 0 {name=Cw_upb_sw value="\{cwire*cscale\}"}
C {lab_pin.sym} 120 1250 0 0 {name=l151 lab=upb_sw}
C {lab_pin.sym} 120 1310 0 0 {name=l152 lab=vss}
C {asap7/cap.sym} 240 1280 0 0 {name=Cw_dn_sw value="\{cwire*cscale\}"}
C {lab_pin.sym} 240 1250 0 0 {name=l153 lab=dn_sw}
C {lab_pin.sym} 240 1310 0 0 {name=l154 lab=vss}
C {asap7/cap.sym} 360 1280 0 0 {name=Cw_dnb_sw value="\{cwire*cscale\}"}
C {lab_pin.sym} 360 1250 0 0 {name=l155 lab=dnb_sw}
C {lab_pin.sym} 360 1310 0 0 {name=l156 lab=vss}
