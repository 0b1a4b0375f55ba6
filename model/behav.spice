* Every logic state below is a node that relaxes to its target with time
* constant tau through a B source and a capacitor, so edge times come from
* the integrator and not from the time step. A master opens below mid - dv
* and its slave above mid, so the two never pass data at once.

.subckt pfd_behav ref fb up upb dn dnb vdd vss
+ params: tau=3p treset=110p tedge=8p dv=0.1 vsoft=0.02
.param cn='1f*cscale'

* up flip-flop
Bmu mu vss I=cn/tau*((1-rst(V(rs,vss)))*open_low(V(ref,vss))*(V(mu,vss)-V(vdd,vss)) + rst(V(rs,vss))*V(mu,vss)) + cn/1m*V(mu,vss)
Bqu qu vss I=cn/tau*((1-rst(V(rs,vss)))*open_high(V(ref,vss))*(V(qu,vss)-V(mu,vss)) + rst(V(rs,vss))*V(qu,vss)) + cn/1m*V(qu,vss)
Cmu mu vss {cn}
Cqu qu vss {cn}

* dn flip-flop
Bmd md vss I=cn/tau*((1-rst(V(rs,vss)))*open_low(V(fb,vss))*(V(md,vss)-V(vdd,vss)) + rst(V(rs,vss))*V(md,vss)) + cn/1m*V(md,vss)
Bqd qd vss I=cn/tau*((1-rst(V(rs,vss)))*open_high(V(fb,vss))*(V(qd,vss)-V(md,vss)) + rst(V(rs,vss))*V(qd,vss)) + cn/1m*V(qd,vss)
Cmd md vss {cn}
Cqd qd vss {cn}

* reset after both are high
Brs rs vss I=cn/treset*(V(rs,vss) - V(vdd,vss)*high(V(qu,vss))*high(V(qd,vss)))
Crs rs vss {cn}

* outputs
Bui ui vss I=cn/tedge*(V(ui,vss) - V(vdd,vss)*high(V(qu,vss)))
Bdi di vss I=cn/tedge*(V(di,vss) - V(vdd,vss)*high(V(qd,vss)))
Cui ui vss {cn}
Cdi di vss {cn}
Bup up vss V=V(ui,vss)
Bupb upb vss V=V(vdd,vss)-V(ui,vss)
Bdn dn vss V=V(di,vss)
Bdnb dnb vss V=V(vdd,vss)-V(di,vss)

.func high(x) {0.5*(1+tanh((x-V(vdd,vss)/2)/vsoft))}
.func rst(x) {high(x)}
.func open_high(x) {high(x)}
.func open_low(x) {0.5*(1-tanh((x-V(vdd,vss)/2+dv)/vsoft))}
.ends pfd_behav

* N = 4*prog + swallow. The count is held as a voltage (one volt a count)
* and fb is high for the upper half of the count.
.subckt divider_behav clk prog0 prog1 prog2 swallow0 swallow1 rst fb vdd vss
+ params: tau=3p tedge=8p dv=0.1 vsoft=0.02 count0=0
.param cn='1f*cscale'

Bm m vss I=cn/tau*open_low(V(clk,vss))*(V(m,vss) - next(V(s,vss))) + cn/1m*V(m,vss)
Bs s vss I=cn/tau*open_high(V(clk,vss))*(V(s,vss) - V(m,vss)) + cn/1m*(V(s,vss)-count0)
Cm m vss {cn}
Cs s vss {cn}

Bfi fi vss I=cn/tedge*(V(fi,vss) - V(vdd,vss)*0.5*(1+tanh((V(s,vss) - floor(V(modulus,vss)/2) + 0.5)/0.05)))
Cfi fi vss {cn}
Bmod modulus vss V=4*(bit(V(prog0,vss)) + 2*bit(V(prog1,vss)) + 4*bit(V(prog2,vss))) + bit(V(swallow0,vss)) + 2*bit(V(swallow1,vss))
Bfb fb vss V=V(fi,vss)

.func bit(x) {u(x-V(vdd,vss)/2)}
.func next(x) {bit(V(rst,vss)) > 0.5 ? 0 : (nint(x) + 1 >= V(modulus,vss) ? 0 : nint(x) + 1)}
.func open_high(x) {0.5*(1+tanh((x-V(vdd,vss)/2)/vsoft))}
.func open_low(x) {0.5*(1-tanh((x-V(vdd,vss)/2+dv)/vsoft))}
.ends divider_behav

.subckt pump_behav up upb dn dnb en vctrl vdd vss
+ params: icp=80u up_ratio=1 dn_ratio=1 vsoft=0.02 vsat=0.05
* the pump current follows a reference voltage across an ideal resistor
Bsource vdd vctrl I=icp*up_ratio/rscale*high(V(en,vss))*high(V(up,vss))*tanh(V(vdd,vctrl)/vsat)
Bsink vctrl vss I=icp*dn_ratio/rscale*high(V(en,vss))*high(V(dn,vss))*tanh(V(vctrl,vss)/vsat)
.func high(x) {0.5*(1+tanh((x-V(vdd,vss)/2)/vsoft))}
.ends pump_behav

.subckt ring_behav en vctrl band0 band1 band2 band3 band4 band5 band6
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
+ params: f0=6e9 band_step=0.008 gain=0.40 vmid=0.325 phase0=0.75
N1 en vctrl band0 band1 band2 band3 band4 band5 band6
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring_model
.model ring_model ring f0={f0} band_step={band_step} gain={gain} vmid={vmid} phase0={phase0}
.ends ring_behav

.subckt filter_behav vctrl vss
N1 vctrl zero vss filter_model
.model filter_model filter rscale={rscale} cscale={cscale}
.ends filter_behav
