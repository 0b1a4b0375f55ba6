v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=avg}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {asap7/res.sym} 0 0 0 0 {name=RF value="\{50k*rscale\}"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=avg}
T {tau 25 ns with cf, low source impedance for gate leakage} 15 40 0 0 0.15 0.15 {}
C {asap7/cap.sym} 320 0 0 0 {name=Cf value="\{500f*cscale\}"}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=avg}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=vss}
T {ripple 0.25 t/tau} 335 40 0 0 0.15 0.15 {}
C {asap7/cap.sym} 640 0 0 0 {name=Cw_avg value="\{cwire*cscale\}"}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=avg}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=vss}
