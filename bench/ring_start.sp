ring start-up from en rising and from equal pair levels
.include spice/params.spice
.include build/xschem/bias.spice
.include build/xschem/ring_stage.spice
.include build/xschem/capbank.spice
.include build/xschem/vtoi.spice
.include spice/ring.spice
.option method=trap

* ring with its bias, unused bias outputs into diodes, one phase-generator input with its wire load on each phase
.subckt harness en vctrl band0 band1 band2 band3 band4 band5 band6 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
xbias en vpreset isnk_cp isrc_cp isnk_amp isrc_amp isnk_det isnk_ring enb vdd vss bias
Ndcp isnk_cp isnk_cp vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=68n pdej=68n
Nscp isrc_cp isrc_cp vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=68n pdej=68n
Ndamp isnk_amp isnk_amp vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
Nsamp isrc_amp isrc_amp vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
Nddet isnk_det isnk_det vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
xring en vctrl band0 band1 band2 band3 band4 band5 band6 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 enb isnk_ring vdd vss ring
Nloadn0 q0 ph0 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
Nloadp0 q0 ph0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
Cload0 q0 vss {1f*cscale}
Cwq0 q0 vss {cwire*cscale}
Nloadn1 q1 ph1 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
Nloadp1 q1 ph1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
Cload1 q1 vss {1f*cscale}
Cwq1 q1 vss {cwire*cscale}
Nloadn2 q2 ph2 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
Nloadp2 q2 ph2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
Cload2 q2 vss {1f*cscale}
Cwq2 q2 vss {cwire*cscale}
Nloadn3 q3 ph3 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
Nloadp3 q3 ph3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
Cload3 q3 vss {1f*cscale}
Cwq3 q3 vss {cwire*cscale}
Nloadn4 q4 ph4 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
Nloadp4 q4 ph4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
Cload4 q4 vss {1f*cscale}
Cwq4 q4 vss {cwire*cscale}
Nloadn5 q5 ph5 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
Nloadp5 q5 ph5 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
Cload5 q5 vss {1f*cscale}
Cwq5 q5 vss {cwire*cscale}
Nloadn6 q6 ph6 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
Nloadp6 q6 ph6 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
Cload6 q6 vss {1f*cscale}
Cwq6 q6 vss {cwire*cscale}
Nloadn7 q7 ph7 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
Nloadp7 q7 ph7 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
Cload7 q7 vss {1f*cscale}
Cwq7 q7 vss {cwire*cscale}
.ends

vdd vdd 0 {vdd}

* band and control voltage
vband0 bands0 0 {vdd}
rband0 bands0 band0 {100*rscale}
vband1 bands1 0 0
rband1 bands1 band1 {100*rscale}
vband2 bands2 0 0
rband2 bands2 band2 {100*rscale}
vband3 bands3 0 0
rband3 bands3 band3 {100*rscale}
vband4 bands4 0 0
rband4 bands4 band4 {100*rscale}
vband5 bands5 0 {vdd}
rband5 bands5 band5 {100*rscale}
vband6 bands6 0 0
rband6 bands6 band6 {100*rscale}
vctrl vctrls 0 0.325
rctrl_en vctrls vctrl_en {1k*rscale}
rctrl_eq vctrls vctrl_eq {1k*rscale}

* case en: en rises at t = 0 with a 30 ps edge
ven en_s 0 pwl(0 0 30p {vdd})
ren en_s en_rise {100*rscale}
xen en_rise vctrl_en band0 band1 band2 band3 band4 band5 band6 pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 vdd 0 harness

* case equal: en high throughout, pairs forced equal and alternating at t = 0
veq eq_s 0 {vdd}
req eq_s en_high {100*rscale}
xeq en_high vctrl_eq band0 band1 band2 band3 band4 band5 band6 pq0 pq1 pq2 pq3 pq4 pq5 pq6 pq7 vdd 0 harness
.ic v(pq0)=0.5 v(pq4)=0.5 v(pq1)=0 v(pq5)=0 v(pq2)=0.5 v(pq6)=0.5 v(pq3)=0 v(pq7)=0

.tran 1p 4n 0 1p

.control
run
if time[length(time)-1] lt 3.999e-9
  echo "error: run stopped early"
  quit 1
end
let n = length(time)
let t = time[1,n-1]
let window = (t ge 2e-9) and (t le 4e-9)
let above_en = v(pe0) gt 0.5*v(xen.xring.vring)
let rise_en = (above_en[1,n-1] gt 0.5) and (above_en[0,n-2] lt 0.5) and window
let start_en_cycles = floor(mean(rise_en)*(n-1) + 0.5)
let above_eq = v(pq0) gt 0.5*v(xeq.xring.vring)
let rise_eq = (above_eq[1,n-1] gt 0.5) and (above_eq[0,n-2] lt 0.5) and window
let start_equal_cycles = floor(mean(rise_eq)*(n-1) + 0.5)
echo "start_en_cycles = $&start_en_cycles"
echo "start_equal_cycles = $&start_equal_cycles"
.endc
.end
