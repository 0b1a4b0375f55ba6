* ss_hot
.include "7nm_SS.pm"
.option seed=1
.temp 110
.param vdd=0.665
.param rscale=1.2
.param cscale=1.2
.param cwire=3e-16
