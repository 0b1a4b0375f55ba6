duty detector: duty_hi for clocks at 53% and 47% duty, with chop low and high
.include spice/params.spice
.include build/xschem/phbuf.spice
.include build/xschem/lane_load.spice
.include build/xschem/duty_mux.spice
.include build/xschem/duty_rc.spice
.include build/xschem/duty_comp.spice
.include spice/duty_detector.spice

vdd vdd 0 {vdd}
* 1 GHz clocks through lane buffers, which invert: the source's high time is the clock's low time
vsrc7 src7 0 pulse(0 {vdd} 20p 15p 15p 455p 1n)
xdrv7 src7 clk7 vdd 0 phbuf
vsrc6 src6 0 pulse(0 {vdd} 20p 15p 15p 515p 1n)
xdrv6 src6 clk6 vdd 0 phbuf

* each clock drives its four lanes as in the phase generator, which also keeps its edges slower than the step
vddl vddl 0 {vdd}
xlane7_0 clk7 vdd vddl 0 lane_load
xlane7_1 clk7 vdd vddl 0 lane_load
xlane7_2 clk7 vdd vddl 0 lane_load
xlane7_3 clk7 vdd vddl 0 lane_load
xlane6_0 clk6 vdd vddl 0 lane_load
xlane6_1 clk6 vdd vddl 0 lane_load
xlane6_2 clk6 vdd vddl 0 lane_load
xlane6_3 clk6 vdd vddl 0 lane_load

* select and chop through 1 kohm, changed every 150 ns after a first 200 ns
vsel0 seld0 0 pwl(0 {1*vdd} 2e-07 {1*vdd} 2.0005e-07 {1*vdd} 3.5e-07 {1*vdd} 3.5005e-07 {0*vdd} 5e-07 {0*vdd} 5.0005e-07 {0*vdd})
rsel0 seld0 sel0 {1k*rscale}
cwsel0 sel0 0 {cwire*cscale}
vsel1 seld1 0 pwl(0 {1*vdd} 2e-07 {1*vdd} 2.0005e-07 {1*vdd} 3.5e-07 {1*vdd} 3.5005e-07 {1*vdd} 5e-07 {1*vdd} 5.0005e-07 {1*vdd})
rsel1 seld1 sel1 {1k*rscale}
cwsel1 sel1 0 {cwire*cscale}
vsel2 seld2 0 pwl(0 {1*vdd} 2e-07 {1*vdd} 2.0005e-07 {1*vdd} 3.5e-07 {1*vdd} 3.5005e-07 {1*vdd} 5e-07 {1*vdd} 5.0005e-07 {1*vdd})
rsel2 seld2 sel2 {1k*rscale}
cwsel2 sel2 0 {cwire*cscale}
vchop chopd 0 pwl(0 {0*vdd} 2e-07 {0*vdd} 2.0005e-07 {1*vdd} 3.5e-07 {1*vdd} 3.5005e-07 {1*vdd} 5e-07 {1*vdd} 5.0005e-07 {0*vdd})
rchop chopd chop {1k*rscale}
cwchop chop 0 {cwire*cscale}

* the bias cell's 10 uA sink, as a bench current
ibias isnk 0 10u
xdet 0 0 0 0 0 0 clk6 clk7 sel0 sel1 sel2 chop isnk duty_hi vdd 0 duty_detector
Nloadp load duty_hi vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
Nloadn load duty_hi 0 0 nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n
cload load 0 {1f*cscale}
cwload load 0 {cwire*cscale}

.option method=trap
.tran 4p 650n 0 4p
.meas tran level0 find v(duty_hi) at=1.95e-07
.meas tran level1 find v(duty_hi) at=3.45e-07
.meas tran level2 find v(duty_hi) at=4.95e-07
.meas tran level3 find v(duty_hi) at=6.45e-07
.meas tran chop_correct param='(level0 > vdd/2) + (level1 > vdd/2) + (level2 < vdd/2) + (level3 < vdd/2)'
.end
