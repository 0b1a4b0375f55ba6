v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=in}
C {opin.sym} 320 0 0 0 {name=p2 lab=avg}
C {iopin.sym} -160 -80 0 1 {name=p3 lab=vdd}
C {iopin.sym} -160 120 0 1 {name=p4 lab=vss}
C {asap7/res.sym} 0 0 3 0 {name=RF value="\{50k*rscale\}"}
C {asap7/cap.sym} 120 30 0 0 {name=Cf value="\{500f*cscale\}"}
C {asap7/cap.sym} 240 30 0 0 {name=Cw_avg value="\{cwire*cscale\}"}
T {tau 25 ns with cf, low source impedance for gate leakage} -70 -40 0 0 0.15 0.15 {}
T {ripple 0.25 t/tau} 135 42 0 0 0.15 0.15 {}
N -160 0 -30 0 {}
N 30 0 320 0 {}
N 120 60 120 120 {}
N 240 60 240 120 {}
N -160 120 240 120 {}
