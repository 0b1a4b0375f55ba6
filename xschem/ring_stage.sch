v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ina}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inb}
C {opin.sym} -400 80 0 0 {name=p3 lab=outa}
C {opin.sym} -400 120 0 0 {name=p4 lab=outb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {ipin.sym} -400 200 0 0 {name=p6 lab=enb}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vring}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=nma model=nmos_lvt l=40n nfin=48}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outa}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ina}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {main: sets delay with the bank load} 25 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 0 0 0 {name=pma model=pmos_lvt l=40n nfin=96}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=outa}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ina}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vring}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {twice the nmos fins: equal edges} 425 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 0 0 0 {name=nmb model=nmos_lvt l=40n nfin=48}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=outb}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {as main a} 825 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=pmb model=pmos_lvt l=40n nfin=96}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=outb}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vring}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {as main a} 1225 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1600 0 0 0 {name=nxa model=nmos_lvt l=40n nfin=48}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=outa}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=outb}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {cross as strong as main: no equal state holds} 1625 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2000 0 0 0 {name=pxa model=pmos_lvt l=40n nfin=96}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=outa}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=outb}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vring}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {twice the nmos fins} 2025 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2400 0 0 0 {name=nxb model=nmos_lvt l=40n nfin=48}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=outb}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=outa}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vss}
T {as cross a} 2425 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2800 0 0 0 {name=pxb model=pmos_lvt l=40n nfin=96}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=outb}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=outa}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=vring}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vdd}
T {as cross a} 2825 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 300 0 0 {name=nha model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=outa}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
T {hold low: beats one main pmos} 25 340 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 300 0 0 {name=phb model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=outb}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=en}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=vdd}
T {hold high: beats one main nmos} 425 340 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 300 0 0 {name=pda model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=outa}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=vdd}
T {dummy: same load on both nodes} 825 340 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 300 0 0 {name=ndb model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=outb}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=vss}
T {dummy: same load on both nodes} 1225 340 0 0 0.15 0.15 {}
C {asap7/cap.sym} 1600 300 0 0 {name=Cw_outa value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 270 0 0 {name=l49 lab=outa}
C {lab_pin.sym} 1600 330 0 0 {name=l50 lab=vss}
C {asap7/cap.sym} 2000 300 0 0 {name=Cw_outb value="\{cwire*cscale\}"}
C {lab_pin.sym} 2000 270 0 0 {name=l51 lab=outb}
C {lab_pin.sym} 2000 330 0 0 {name=l52 lab=vss}
