* four-stage pseudo-differential ring, 8 phases, banded load, starved rail
.subckt ring en vctrl band0 band1 band2 band3 band4 band5 band6 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 enb isnk_ring vdd vss

* stages: ph(k) = not ph(k+3), ph(k+4) = not ph(k+7), so rising edges run ph0 to ph7
xstage0 ph3 ph7 ph0 ph4 en enb vring vdd vss ring_stage
xstage1 ph4 ph0 ph1 ph5 en enb vring vdd vss ring_stage
xstage2 ph5 ph1 ph2 ph6 en enb vring vdd vss ring_stage
xstage3 ph6 ph2 ph3 ph7 en enb vring vdd vss ring_stage

* one bank on every phase node, the eight sharing vlow, on which their plate currents cancel
xbank0 ph0 band0 band1 band2 band3 band4 band5 band6 vlow vdd vss capbank
xbank1 ph1 band0 band1 band2 band3 band4 band5 band6 vlow vdd vss capbank
xbank2 ph2 band0 band1 band2 band3 band4 band5 band6 vlow vdd vss capbank
xbank3 ph3 band0 band1 band2 band3 band4 band5 band6 vlow vdd vss capbank
xbank4 ph4 band0 band1 band2 band3 band4 band5 band6 vlow vdd vss capbank
xbank5 ph5 band0 band1 band2 band3 band4 band5 band6 vlow vdd vss capbank
xbank6 ph6 band0 band1 band2 band3 band4 band5 band6 vlow vdd vss capbank
xbank7 ph7 band0 band1 band2 band3 band4 band5 band6 vlow vdd vss capbank

* rail current: fixed i0 plus vctrl/r_vi
xvtoi en enb vctrl isnk_ring vring vdd vss vtoi
.ends
