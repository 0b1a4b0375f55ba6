ring frequency at one band and control voltage, tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1
.param code=31 vc=0.325
.include spice/params.spice
.include build/xschem/bias.spice
.include build/xschem/ring_stage.spice
.include build/xschem/capbank.spice
.include build/xschem/vtoi.spice
.include spice/ring.spice
.option method=trap

vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
ven en_s 0 pwl(0 0 20p 0 40p {vdd})
ren en_s en 100
vctrl vctrl_s 0 {vc}
rctrl vctrl_s vctrl 1k

* band bits from the code
vband0 bands0 0 {vdd*(floor(code/1)-2*floor(code/2))}
rband0 bands0 band0 100
vband1 bands1 0 {vdd*(floor(code/2)-2*floor(code/4))}
rband1 bands1 band1 100
vband2 bands2 0 {vdd*(floor(code/4)-2*floor(code/8))}
rband2 bands2 band2 100
vband3 bands3 0 {vdd*(floor(code/8)-2*floor(code/16))}
rband3 bands3 band3 100
vband4 bands4 0 {vdd*(floor(code/16)-2*floor(code/32))}
rband4 bands4 band4 100
vband5 bands5 0 {vdd*(floor(code/32)-2*floor(code/64))}
rband5 bands5 band5 100
vband6 bands6 0 {vdd*(floor(code/64)-2*floor(code/128))}
rband6 bands6 band6 100

* bias, unused outputs into diodes
xbias en vpreset isnk_cp isrc_cp isnk_amp isrc_amp isnk_det isnk_ring enb vdd 0 bias
Ndcp isnk_cp isnk_cp vdd vdd pmos_lvt l=20n nfin=4
Nscp isrc_cp isrc_cp 0 0 nmos_lvt l=20n nfin=4
Ndamp isnk_amp isnk_amp vdd vdd pmos_lvt l=20n nfin=2
Nsamp isrc_amp isrc_amp 0 0 nmos_lvt l=20n nfin=2
Nddet isnk_det isnk_det vdd vdd pmos_lvt l=20n nfin=2

* ring on its own supply source, so i(vddr) is ring plus v-to-i
xring en vctrl band0 band1 band2 band3 band4 band5 band6 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 enb isnk_ring vddr 0 ring

* one phase-generator input inverter on each phase
Nloadn0 q0 ph0 0 0 nmos_lvt l=20n nfin=2
Nloadp0 q0 ph0 vdd vdd pmos_lvt l=20n nfin=2
Cload0 q0 0 1f
Nloadn1 q1 ph1 0 0 nmos_lvt l=20n nfin=2
Nloadp1 q1 ph1 vdd vdd pmos_lvt l=20n nfin=2
Cload1 q1 0 1f
Nloadn2 q2 ph2 0 0 nmos_lvt l=20n nfin=2
Nloadp2 q2 ph2 vdd vdd pmos_lvt l=20n nfin=2
Cload2 q2 0 1f
Nloadn3 q3 ph3 0 0 nmos_lvt l=20n nfin=2
Nloadp3 q3 ph3 vdd vdd pmos_lvt l=20n nfin=2
Cload3 q3 0 1f
Nloadn4 q4 ph4 0 0 nmos_lvt l=20n nfin=2
Nloadp4 q4 ph4 vdd vdd pmos_lvt l=20n nfin=2
Cload4 q4 0 1f
Nloadn5 q5 ph5 0 0 nmos_lvt l=20n nfin=2
Nloadp5 q5 ph5 vdd vdd pmos_lvt l=20n nfin=2
Cload5 q5 0 1f
Nloadn6 q6 ph6 0 0 nmos_lvt l=20n nfin=2
Nloadp6 q6 ph6 vdd vdd pmos_lvt l=20n nfin=2
Cload6 q6 0 1f
Nloadn7 q7 ph7 0 0 nmos_lvt l=20n nfin=2
Nloadp7 q7 ph7 vdd vdd pmos_lvt l=20n nfin=2
Cload7 q7 0 1f

* the v-to-i slews its gate from vdd after en, so the window opens at 3.5 ns
.tran 1p 6n 0 1p
.meas tran tfirst when v(q0)='vdd/2' fall=1 td=3.5n
.meas tran tlast when v(q0)='vdd/2' fall=5 td=3.5n
.meas tran freq_hz param='4/(tlast-tfirst)'
.meas tran ring_supply_a avg i(vddr) from=3.5n to=6n
.meas tran vring_v avg v(xring.vring) from=3.5n to=6n
.meas tran swing_high_v max v(ph0) from=3.5n to=6n
.meas tran swing_low_v min v(ph0) from=3.5n to=6n
.end
