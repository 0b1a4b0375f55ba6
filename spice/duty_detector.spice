.subckt duty_detector clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 sel0 sel1 sel2 chop isnk_det duty_hi vdd vss
* duty_hi is valid 200 ns after any change of a dcc code, sel or chop. At rscale and
* cscale 1.2 the averaging rc has tau = 36 ns (26.5 ns measured at tt with the
* comparator input), and a full-range step of 12% duty needs 4.8 tau to come within
* 0.1% duty.

* each clock is averaged on its own rc, so the mux switches dc levels and every clk sees the same load
xrc0 clk0 avg0 vdd vss duty_rc
xrc1 clk1 avg1 vdd vss duty_rc
xrc2 clk2 avg2 vdd vss duty_rc
xrc3 clk3 avg3 vdd vss duty_rc
xrc4 clk4 avg4 vdd vss duty_rc
xrc5 clk5 avg5 vdd vss duty_rc
xrc6 clk6 avg6 vdd vss duty_rc
xrc7 clk7 avg7 vdd vss duty_rc

xmux avg0 avg1 avg2 avg3 avg4 avg5 avg6 avg7 sel0 sel1 sel2 avg vdd vss duty_mux
xcomp avg chop isnk_det duty_hi vdd vss duty_comp
.ends duty_detector
