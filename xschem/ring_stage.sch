v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 160 0 0 {name=p1 lab=ina}
C {ipin.sym} -160 640 0 0 {name=p2 lab=inb}
C {opin.sym} 1000 160 0 0 {name=p3 lab=outa}
C {opin.sym} 1000 640 0 0 {name=p4 lab=outb}
C {ipin.sym} -160 900 0 0 {name=p5 lab=en}
C {ipin.sym} -160 940 0 0 {name=p6 lab=enb}
C {iopin.sym} -160 0 0 1 {name=p7 lab=vring}
C {iopin.sym} -160 -80 0 1 {name=p8 lab=vdd}
C {iopin.sym} -160 320 0 1 {name=p9 lab=vss}
C {asap7/nfet.sym} 200 210 0 0 {name=nma model=nmos_lvt l=40n nfin=48}
C {asap7/pfet.sym} 200 110 2 1 {name=pma model=pmos_lvt l=40n nfin=96}
C {asap7/nfet.sym} 200 690 0 0 {name=nmb model=nmos_lvt l=40n nfin=48}
C {asap7/pfet.sym} 200 590 2 1 {name=pmb model=pmos_lvt l=40n nfin=96}
C {asap7/nfet.sym} 490 190 0 1 {name=nxa model=nmos_lvt l=40n nfin=48}
C {asap7/pfet.sym} 450 130 2 1 {name=pxa model=pmos_lvt l=40n nfin=96}
C {asap7/nfet.sym} 490 670 0 1 {name=nxb model=nmos_lvt l=40n nfin=48}
C {asap7/pfet.sym} 450 610 2 1 {name=pxb model=pmos_lvt l=40n nfin=96}
C {asap7/nfet.sym} 740 190 0 1 {name=nha model=nmos_lvt l=20n nfin=40}
C {asap7/pfet.sym} 700 610 2 1 {name=phb model=pmos_lvt l=20n nfin=80}
C {asap7/pfet.sym} 700 130 2 1 {name=pda model=pmos_lvt l=20n nfin=80}
C {asap7/nfet.sym} 740 670 0 1 {name=ndb model=nmos_lvt l=20n nfin=40}
C {asap7/cap.sym} 820 190 0 0 {name=Cw_outa value="\{cwire*cscale\}"}
C {asap7/cap.sym} 820 670 0 0 {name=Cw_outb value="\{cwire*cscale\}"}
C {lab_pin.sym} 220 110 0 1 {name=l1 lab=vdd}
T {twice the nmos fins: equal edges} 225 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 210 0 1 {name=l2 lab=vss}
T {main: sets delay with the bank load} 225 232 0 0 0.15 0.15 {}
C {lab_pin.sym} 470 130 0 1 {name=l3 lab=vdd}
T {twice the nmos fins} 475 80 0 0 0.15 0.15 {}
C {lab_pin.sym} 470 190 0 0 {name=l4 lab=vss}
T {cross as strong as main: no equal state holds} 475 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 430 130 0 0 {name=l5 lab=outb}
C {lab_pin.sym} 510 190 0 1 {name=l6 lab=outb}
C {lab_pin.sym} 720 130 0 1 {name=l7 lab=vdd}
T {dummy: same load on both nodes} 725 80 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 190 0 0 {name=l8 lab=vss}
T {hold low: beats one l=40n main pmos, no larger because its drain loads the top band} 725 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 130 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 760 190 0 1 {name=l10 lab=enb}
C {lab_pin.sym} 0 400 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 0 480 0 0 {name=l12 lab=vring}
C {lab_pin.sym} 0 800 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 220 590 0 1 {name=l14 lab=vdd}
T {as main a} 225 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 690 0 1 {name=l15 lab=vss}
T {as main a} 225 712 0 0 0.15 0.15 {}
C {lab_pin.sym} 470 610 0 1 {name=l16 lab=vdd}
T {as cross a} 475 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 470 670 0 0 {name=l17 lab=vss}
T {as cross a} 475 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 430 610 0 0 {name=l18 lab=outa}
C {lab_pin.sym} 510 670 0 1 {name=l19 lab=outa}
C {lab_pin.sym} 720 610 0 1 {name=l20 lab=vdd}
T {hold high: beats one main nmos} 725 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 670 0 0 {name=l21 lab=vss}
T {dummy: same load on both nodes} 725 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 610 0 0 {name=l22 lab=en}
C {lab_pin.sym} 760 670 0 1 {name=l23 lab=vss}
N -160 -80 720 -80 {}
N -160 0 470 0 {}
N -160 320 820 320 {}
N 220 140 220 180 {}
N 180 110 160 110 {}
N 160 110 160 210 {}
N 160 210 180 210 {}
N 220 80 220 0 {}
N 220 240 220 320 {}
N -160 160 160 160 {}
N 220 160 470 160 {}
N 470 160 720 160 {}
N 720 160 1000 160 {}
N 470 100 470 0 {}
N 470 220 470 320 {}
N 720 100 720 -80 {}
N 720 220 720 320 {}
N 820 220 820 320 {}
N 0 400 720 400 {}
N 0 480 470 480 {}
N 0 800 820 800 {}
N 220 620 220 660 {}
N 180 590 160 590 {}
N 160 590 160 690 {}
N 160 690 180 690 {}
N 220 560 220 480 {}
N 220 720 220 800 {}
N -160 640 160 640 {}
N 220 640 470 640 {}
N 470 640 720 640 {}
N 720 640 1000 640 {}
N 470 580 470 480 {}
N 470 700 470 800 {}
N 720 580 720 400 {}
N 720 700 720 800 {}
N 820 700 820 800 {}
