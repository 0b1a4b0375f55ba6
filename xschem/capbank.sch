v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 0 0 1 {name=p1 lab=node}
C {ipin.sym} -160 80 0 0 {name=p2 lab=band0}
C {ipin.sym} -160 100 0 0 {name=p3 lab=band1}
C {ipin.sym} -160 120 0 0 {name=p4 lab=band2}
C {ipin.sym} -160 140 0 0 {name=p5 lab=band3}
C {ipin.sym} -160 160 0 0 {name=p6 lab=band4}
C {ipin.sym} -160 180 0 0 {name=p7 lab=band5}
C {ipin.sym} -160 200 0 0 {name=p8 lab=band6}
C {iopin.sym} -160 240 0 1 {name=p9 lab=vss}
C {asap7/cap.sym} 200 60 0 0 {name=Cb0 value="\{0.697f*cscale\}"}
C {asap7/nfet.sym} 180 160 0 0 {name=ns0 model=nmos_lvt l=20n nfin=1}
C {asap7/cap.sym} 600 60 0 0 {name=Cb1 value="\{1.214f*cscale\}"}
C {asap7/nfet.sym} 580 160 0 0 {name=ns1 model=nmos_lvt l=20n nfin=2}
C {asap7/cap.sym} 1000 60 0 0 {name=Cb2 value="\{2.243f*cscale\}"}
C {asap7/nfet.sym} 980 160 0 0 {name=ns2 model=nmos_lvt l=20n nfin=4}
C {asap7/cap.sym} 1400 60 0 0 {name=Cb3 value="\{4.31f*cscale\}"}
C {asap7/nfet.sym} 1380 160 0 0 {name=ns3 model=nmos_lvt l=20n nfin=8}
C {asap7/cap.sym} 1800 60 0 0 {name=Cb4 value="\{8.44f*cscale\}"}
C {asap7/nfet.sym} 1780 160 0 0 {name=ns4 model=nmos_lvt l=20n nfin=16}
C {asap7/cap.sym} 2200 60 0 0 {name=Cb5 value="\{16.84f*cscale\}"}
C {asap7/nfet.sym} 2180 160 0 0 {name=ns5 model=nmos_lvt l=20n nfin=32}
C {asap7/cap.sym} 2600 60 0 0 {name=Cb6 value="\{33.49f*cscale\}"}
C {asap7/nfet.sym} 2580 160 0 0 {name=ns6 model=nmos_lvt l=20n nfin=64}
C {asap7/cap.sym} 400 140 0 0 {name=Cw_bot0 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 800 140 0 0 {name=Cw_bot1 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1200 140 0 0 {name=Cw_bot2 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1600 140 0 0 {name=Cw_bot3 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2000 140 0 0 {name=Cw_bot4 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2400 140 0 0 {name=Cw_bot5 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2800 140 0 0 {name=Cw_bot6 value="\{cwire*cscale\}"}
T {cap above binary: the bottom wire load and the one fin's higher ron x c weaken this bit most, so steps at ss_hot come out even} 215 72 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 160 0 1 {name=l1 lab=vss}
T {fins follow the cap: same rc per bit} 205 182 0 0 0.15 0.15 {}
C {lab_pin.sym} 160 160 0 0 {name=l2 lab=band0}
C {lab_wire.sym} 400 110 0 0 {name=l3 lab=bot0}
T {cap above binary by the bottom wire load} 615 72 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 160 0 1 {name=l4 lab=vss}
T {fins follow the cap: same rc per bit} 605 182 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 160 0 0 {name=l5 lab=band1}
C {lab_wire.sym} 800 110 0 0 {name=l6 lab=bot1}
T {cap above binary by the bottom wire load} 1015 72 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 160 0 1 {name=l7 lab=vss}
T {fins follow the cap: same rc per bit} 1005 182 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 160 0 0 {name=l8 lab=band2}
C {lab_wire.sym} 1200 110 0 0 {name=l9 lab=bot2}
T {binary weight, sized for band 127 below 3.5 ghz at ff_cold, trimmed with bit 4 to even the 7-8 and 15-16 carries at ss_hot} 1415 72 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 160 0 1 {name=l10 lab=vss}
T {fins follow the cap: same rc per bit} 1405 182 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 160 0 0 {name=l11 lab=band3}
C {lab_wire.sym} 1600 110 0 0 {name=l12 lab=bot3}
T {binary weight, trimmed with bit 3} 1815 72 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 160 0 1 {name=l13 lab=vss}
T {fins follow the cap: same rc per bit} 1805 182 0 0 0.15 0.15 {}
C {lab_pin.sym} 1760 160 0 0 {name=l14 lab=band4}
C {lab_wire.sym} 2000 110 0 0 {name=l15 lab=bot4}
T {binary weight} 2215 72 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 160 0 1 {name=l16 lab=vss}
T {fins follow the cap: same rc per bit} 2205 182 0 0 0.15 0.15 {}
C {lab_pin.sym} 2160 160 0 0 {name=l17 lab=band5}
C {lab_wire.sym} 2400 110 0 0 {name=l18 lab=bot5}
T {binary weight} 2615 72 0 0 0.15 0.15 {}
C {lab_pin.sym} 2600 160 0 1 {name=l19 lab=vss}
T {fins follow the cap: same rc per bit} 2605 182 0 0 0.15 0.15 {}
C {lab_pin.sym} 2560 160 0 0 {name=l20 lab=band6}
C {lab_wire.sym} 2800 110 0 0 {name=l21 lab=bot6}
N -160 0 2600 0 {}
N -160 240 2800 240 {}
N 200 0 200 30 {}
N 200 90 200 130 {}
N 200 110 400 110 {}
N 400 170 400 240 {}
N 600 0 600 30 {}
N 600 90 600 130 {}
N 600 110 800 110 {}
N 800 170 800 240 {}
N 1000 0 1000 30 {}
N 1000 90 1000 130 {}
N 1000 110 1200 110 {}
N 1200 170 1200 240 {}
N 1400 0 1400 30 {}
N 1400 90 1400 130 {}
N 1400 110 1600 110 {}
N 1600 170 1600 240 {}
N 1800 0 1800 30 {}
N 1800 90 1800 130 {}
N 1800 110 2000 110 {}
N 2000 170 2000 240 {}
N 2200 0 2200 30 {}
N 2200 90 2200 130 {}
N 2200 110 2400 110 {}
N 2400 170 2400 240 {}
N 2600 0 2600 30 {}
N 2600 90 2600 130 {}
N 2600 110 2800 110 {}
N 2800 170 2800 240 {}
C {iopin.sym} -160 220 0 1 {name=p10 lab=vdd}
C {iopin.sym} -160 280 0 1 {name=p11 lab=vlow}
C {asap7/res.sym} 320 330 0 0 {name=Rh0 value="\{2meg*rscale\}"}
C {lab_pin.sym} 320 300 0 1 {name=l22 lab=bot0}
C {lab_pin.sym} 320 360 0 1 {name=l23 lab=hold0}
C {asap7/pfet.sym} 300 450 0 0 {name=ph0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 420 0 1 {name=l24 lab=hold0}
C {lab_pin.sym} 280 450 0 0 {name=l25 lab=band0}
C {lab_pin.sym} 320 450 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 320 480 0 1 {name=l27 lab=vmid}
C {asap7/cap.sym} 460 450 0 0 {name=Cw_hold0 value="\{cwire*cscale\}"}
C {lab_pin.sym} 460 420 0 1 {name=l28 lab=hold0}
C {lab_pin.sym} 460 480 0 1 {name=l29 lab=vss}
C {asap7/res.sym} 720 330 0 0 {name=Rh1 value="\{1.5meg*rscale\}"}
C {lab_pin.sym} 720 300 0 1 {name=l30 lab=bot1}
C {lab_pin.sym} 720 360 0 1 {name=l31 lab=hold1}
C {asap7/pfet.sym} 700 450 0 0 {name=ph1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 420 0 1 {name=l32 lab=hold1}
C {lab_pin.sym} 680 450 0 0 {name=l33 lab=band1}
C {lab_pin.sym} 720 450 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 720 480 0 1 {name=l35 lab=vmid}
C {asap7/cap.sym} 860 450 0 0 {name=Cw_hold1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 860 420 0 1 {name=l36 lab=hold1}
C {lab_pin.sym} 860 480 0 1 {name=l37 lab=vss}
C {asap7/res.sym} 1120 330 0 0 {name=Rh2 value="\{1meg*rscale\}"}
C {lab_pin.sym} 1120 300 0 1 {name=l38 lab=bot2}
C {lab_pin.sym} 1120 360 0 1 {name=l39 lab=hold2}
C {asap7/pfet.sym} 1100 450 0 0 {name=ph2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 420 0 1 {name=l40 lab=hold2}
C {lab_pin.sym} 1080 450 0 0 {name=l41 lab=band2}
C {lab_pin.sym} 1120 450 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1120 480 0 1 {name=l43 lab=vmid}
C {asap7/cap.sym} 1260 450 0 0 {name=Cw_hold2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1260 420 0 1 {name=l44 lab=hold2}
C {lab_pin.sym} 1260 480 0 1 {name=l45 lab=vss}
C {asap7/res.sym} 1520 330 0 0 {name=Rh3 value="\{680k*rscale\}"}
C {lab_pin.sym} 1520 300 0 1 {name=l46 lab=bot3}
C {lab_pin.sym} 1520 360 0 1 {name=l47 lab=hold3}
C {asap7/pfet.sym} 1500 450 0 0 {name=ph3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 420 0 1 {name=l48 lab=hold3}
C {lab_pin.sym} 1480 450 0 0 {name=l49 lab=band3}
C {lab_pin.sym} 1520 450 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1520 480 0 1 {name=l51 lab=vmid}
C {asap7/cap.sym} 1660 450 0 0 {name=Cw_hold3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1660 420 0 1 {name=l52 lab=hold3}
C {lab_pin.sym} 1660 480 0 1 {name=l53 lab=vss}
C {asap7/res.sym} 1920 330 0 0 {name=Rh4 value="\{390k*rscale\}"}
C {lab_pin.sym} 1920 300 0 1 {name=l54 lab=bot4}
C {lab_pin.sym} 1920 360 0 1 {name=l55 lab=hold4}
C {asap7/pfet.sym} 1900 450 0 0 {name=ph4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1920 420 0 1 {name=l56 lab=hold4}
C {lab_pin.sym} 1880 450 0 0 {name=l57 lab=band4}
C {lab_pin.sym} 1920 450 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1920 480 0 1 {name=l59 lab=vmid}
C {asap7/cap.sym} 2060 450 0 0 {name=Cw_hold4 value="\{cwire*cscale\}"}
C {lab_pin.sym} 2060 420 0 1 {name=l60 lab=hold4}
C {lab_pin.sym} 2060 480 0 1 {name=l61 lab=vss}
C {asap7/res.sym} 2320 330 0 0 {name=Rh5 value="\{200k*rscale\}"}
C {lab_pin.sym} 2320 300 0 1 {name=l62 lab=bot5}
C {lab_pin.sym} 2320 360 0 1 {name=l63 lab=hold5}
C {asap7/pfet.sym} 2300 450 0 0 {name=ph5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2320 420 0 1 {name=l64 lab=hold5}
C {lab_pin.sym} 2280 450 0 0 {name=l65 lab=band5}
C {lab_pin.sym} 2320 450 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 2320 480 0 1 {name=l67 lab=vmid}
C {asap7/cap.sym} 2460 450 0 0 {name=Cw_hold5 value="\{cwire*cscale\}"}
C {lab_pin.sym} 2460 420 0 1 {name=l68 lab=hold5}
C {lab_pin.sym} 2460 480 0 1 {name=l69 lab=vss}
C {asap7/res.sym} 2720 330 0 0 {name=Rh6 value="\{100k*rscale\}"}
C {lab_pin.sym} 2720 300 0 1 {name=l70 lab=bot6}
C {lab_pin.sym} 2720 360 0 1 {name=l71 lab=hold6}
C {asap7/pfet.sym} 2700 450 0 0 {name=ph6 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2720 420 0 1 {name=l72 lab=hold6}
C {lab_pin.sym} 2680 450 0 0 {name=l73 lab=band6}
C {lab_pin.sym} 2720 450 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 2720 480 0 1 {name=l75 lab=vmid}
C {asap7/cap.sym} 2860 450 0 0 {name=Cw_hold6 value="\{cwire*cscale\}"}
C {lab_pin.sym} 2860 420 0 1 {name=l76 lab=hold6}
C {lab_pin.sym} 2860 480 0 1 {name=l77 lab=vss}
T {hold: 8x the plate's own reactance at 3.5 ghz (29x the bit's), so the off load rises under 2%} 335 312 0 0 0.15 0.15 {}
T {switch: under a twentieth of its resistor, so the hold stays linear} 335 472 0 0 0.15 0.15 {}
T {hold: as bit 0, scaled to the plate's own capacitance} 735 312 0 0 0.15 0.15 {}
T {switch: as bit 0} 735 472 0 0 0.15 0.15 {}
T {hold: as bit 0, scaled to the plate's own capacitance} 1135 312 0 0 0.15 0.15 {}
T {switch: as bit 0} 1135 472 0 0 0.15 0.15 {}
T {hold: as bit 0, scaled to the plate's own capacitance} 1535 312 0 0 0.15 0.15 {}
T {switch: as bit 0} 1535 472 0 0 0.15 0.15 {}
T {hold: as bit 0, scaled to the plate's own capacitance} 1935 312 0 0 0.15 0.15 {}
T {switch: under a twentieth of its resistor, so the hold stays linear} 1935 472 0 0 0.15 0.15 {}
T {hold: as bit 0, scaled to the plate's own capacitance} 2335 312 0 0 0.15 0.15 {}
T {switch: under a twentieth of its resistor, so the hold stays linear} 2335 472 0 0 0.15 0.15 {}
T {hold: as bit 0 (74x the bit's reactance), 64 fins of leakage at 110 c drop under 20 mv} 2735 312 0 0 0.15 0.15 {}
T {switch: under a twentieth of its resistor, so the hold stays linear} 2735 472 0 0 0.15 0.15 {}
C {asap7/res.sym} 3000 60 0 0 {name=Rmid_top value="\{100k*rscale\}"}
C {lab_pin.sym} 3000 30 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 3000 90 0 1 {name=l79 lab=vmid}
C {asap7/res.sym} 3000 160 0 0 {name=Rmid_bot value="\{100k*rscale\}"}
C {lab_pin.sym} 3000 130 0 1 {name=l80 lab=vmid}
C {lab_pin.sym} 3000 190 0 1 {name=l81 lab=vss}
C {asap7/cap.sym} 3160 160 0 0 {name=Cmid value="\{20f*cscale\}"}
C {lab_pin.sym} 3160 130 0 1 {name=l82 lab=vmid}
C {lab_pin.sym} 3160 190 0 1 {name=l83 lab=vss}
C {asap7/cap.sym} 3320 160 0 0 {name=Cw_vmid value="\{cwire*cscale\}"}
C {lab_pin.sym} 3320 130 0 1 {name=l84 lab=vmid}
C {lab_pin.sym} 3320 190 0 1 {name=l85 lab=vss}
T {mid-supply divider, 3.5 ua a bank at tt, stiff against 0.4 ua of leakage} 3015 42 0 0 0.15 0.15 {}
T {takes the plates' ripple through the holds} 3175 172 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 190 0 1 {name=l86 lab=vlow}
C {lab_pin.sym} 600 190 0 1 {name=l87 lab=vlow}
C {lab_pin.sym} 1000 190 0 1 {name=l88 lab=vlow}
C {lab_pin.sym} 1400 190 0 1 {name=l89 lab=vlow}
C {lab_pin.sym} 1800 190 0 1 {name=l90 lab=vlow}
C {lab_pin.sym} 2200 190 0 1 {name=l91 lab=vlow}
C {lab_pin.sym} 2600 190 0 1 {name=l92 lab=vlow}
T {source on vlow, not vss: the on plate swings about 0.1 v each way through ron and stays inside the rails, and the off switch sits at -0.1 v vgs. this gives up 0.1 v of the on drive, which weakens bit 0 most at ss_hot (made up in its cap). halving ron with fins instead would add about 6 fF of junction to each phase node and take band 0 at ss_hot well under 4.725 ghz} 205 202 0 0 0.15 0.15 {}
C {asap7/res.sym} 3000 360 0 0 {name=Rlow_top value="\{336k*rscale\}"}
C {lab_pin.sym} 3000 330 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 3000 390 0 1 {name=l94 lab=vlow}
C {asap7/res.sym} 3000 460 0 0 {name=Rlow_bot value="\{56k*rscale\}"}
C {lab_pin.sym} 3000 430 0 1 {name=l95 lab=vlow}
C {lab_pin.sym} 3000 490 0 1 {name=l96 lab=vss}
C {asap7/cap.sym} 3160 460 0 0 {name=Clow value="\{250f*cscale\}"}
C {lab_pin.sym} 3160 430 0 1 {name=l97 lab=vlow}
C {lab_pin.sym} 3160 490 0 1 {name=l98 lab=vss}
T {an eighth of the switch-source divider (vdd/7, 1.8 ua a bank at tt). the ring ties the eight vlow pins, so the phases' plate currents cancel on them} 3015 342 0 0 0.15 0.15 {}
T {an eighth of 2 pf. the plates of a bit turned on bring their charge from vmid: bit 6 lifts vlow about 30 mv and a change from band 0 to 127 about 60 mv at ss_hot, which decays through the divider's 6 k with a time constant of 12 ns (17 ns at ss_hot)} 3175 472 0 0 0.15 0.15 {}
