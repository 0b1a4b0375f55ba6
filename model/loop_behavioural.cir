behavioural rxpll loop, N = 18, 4.5 GHz from 250 MHz

.param vdd=0.7 rscale=1 cscale=1
.param fref=250e6 fout=4.5e9
.param band=36
.param fband='6e9*pow(0.992, band)'
.param vstart='0.325 + (fout/fband - 1)/0.40'
* first fb edge from this start with pump_on=0, and the reference leads it by tstep
.param tfirst=1.84095n
.param tstep=50p
.param tedge=20p
.param pump_on=1

.include behav.spice

* supplies and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpump cp_en 0 {vdd*pump_on}
Vrst rst 0 0
Vlow low 0 0
Vhigh high 0 {vdd}

* reference through its source impedance
Vref refsrc 0 pulse(0 {vdd} {tfirst-tstep-tedge/2} {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Rref refsrc ref {50*rscale}

* band 36 and N = 18 (prog 4, swallow 2)
Xpfd ref fb up upb dn dnb vdd 0 pfd_behav
Xpump up upb dn dnb cp_en vctrl vdd 0 pump_behav
Xfilter vctrl 0 filter_behav
Xring en vctrl low low high low low high low ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring_behav
Xdivider ph0 low low high low high rst fb vdd 0 divider_behav

.ic v(vctrl)={vstart}

.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vctrl) v(up) v(dn) v(ph0)
* a looser reltol lets step-grid errors in the logic states stall the phase
* error for tens of cycles, so it is tightened here
option reltol=1e-6
tran 1p 500n 0 2p
wrdata loop.txt v(ref) v(fb) v(vctrl) v(up) v(dn)
rusage time
.endc

.end
