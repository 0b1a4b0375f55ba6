* rxpll design parameters shared by every deck
* wire load on each local net; every use multiplies it by cscale, and the doubled-load sweep sets 0.3f
.param cwire=0.15f
