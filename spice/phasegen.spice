.subckt phasegen ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ dcc0_0 dcc0_1 dcc0_2 dcc0_3 dcc0_4 dcc1_0 dcc1_1 dcc1_2 dcc1_3 dcc1_4 dcc2_0 dcc2_1 dcc2_2 dcc2_3 dcc2_4 dcc3_0 dcc3_1 dcc3_2 dcc3_3 dcc3_4 dcc4_0 dcc4_1 dcc4_2 dcc4_3 dcc4_4 dcc5_0 dcc5_1 dcc5_2 dcc5_3 dcc5_4 dcc6_0 dcc6_1 dcc6_2 dcc6_3 dcc6_4 dcc7_0 dcc7_1 dcc7_2 dcc7_3 dcc7_4
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 tap vdd vddl vss

* path 0, its tap feeds the divider input
xdcc0 ph0 dcc0_0 dcc0_1 dcc0_2 dcc0_3 dcc0_4 tap clkb0 vdd vss dcc
xbuf0 clkb0 clk0 vdd vss phbuf
xlane0_0 clk0 vdd vddl vss lane_load
xlane0_1 clk0 vdd vddl vss lane_load
xlane0_2 clk0 vdd vddl vss lane_load
xlane0_3 clk0 vdd vddl vss lane_load

* paths 1 to 7 load their taps with a copy of the divider input
* path 1
xdcc1 ph1 dcc1_0 dcc1_1 dcc1_2 dcc1_3 dcc1_4 tap1 clkb1 vdd vss dcc
xbuf1 clkb1 clk1 vdd vss phbuf
xlane1_0 clk1 vdd vddl vss lane_load
xlane1_1 clk1 vdd vddl vss lane_load
xlane1_2 clk1 vdd vddl vss lane_load
xlane1_3 clk1 vdd vddl vss lane_load
xdummy1 tap1 vdd vss tap_dummy

* path 2
xdcc2 ph2 dcc2_0 dcc2_1 dcc2_2 dcc2_3 dcc2_4 tap2 clkb2 vdd vss dcc
xbuf2 clkb2 clk2 vdd vss phbuf
xlane2_0 clk2 vdd vddl vss lane_load
xlane2_1 clk2 vdd vddl vss lane_load
xlane2_2 clk2 vdd vddl vss lane_load
xlane2_3 clk2 vdd vddl vss lane_load
xdummy2 tap2 vdd vss tap_dummy

* path 3
xdcc3 ph3 dcc3_0 dcc3_1 dcc3_2 dcc3_3 dcc3_4 tap3 clkb3 vdd vss dcc
xbuf3 clkb3 clk3 vdd vss phbuf
xlane3_0 clk3 vdd vddl vss lane_load
xlane3_1 clk3 vdd vddl vss lane_load
xlane3_2 clk3 vdd vddl vss lane_load
xlane3_3 clk3 vdd vddl vss lane_load
xdummy3 tap3 vdd vss tap_dummy

* path 4
xdcc4 ph4 dcc4_0 dcc4_1 dcc4_2 dcc4_3 dcc4_4 tap4 clkb4 vdd vss dcc
xbuf4 clkb4 clk4 vdd vss phbuf
xlane4_0 clk4 vdd vddl vss lane_load
xlane4_1 clk4 vdd vddl vss lane_load
xlane4_2 clk4 vdd vddl vss lane_load
xlane4_3 clk4 vdd vddl vss lane_load
xdummy4 tap4 vdd vss tap_dummy

* path 5
xdcc5 ph5 dcc5_0 dcc5_1 dcc5_2 dcc5_3 dcc5_4 tap5 clkb5 vdd vss dcc
xbuf5 clkb5 clk5 vdd vss phbuf
xlane5_0 clk5 vdd vddl vss lane_load
xlane5_1 clk5 vdd vddl vss lane_load
xlane5_2 clk5 vdd vddl vss lane_load
xlane5_3 clk5 vdd vddl vss lane_load
xdummy5 tap5 vdd vss tap_dummy

* path 6
xdcc6 ph6 dcc6_0 dcc6_1 dcc6_2 dcc6_3 dcc6_4 tap6 clkb6 vdd vss dcc
xbuf6 clkb6 clk6 vdd vss phbuf
xlane6_0 clk6 vdd vddl vss lane_load
xlane6_1 clk6 vdd vddl vss lane_load
xlane6_2 clk6 vdd vddl vss lane_load
xlane6_3 clk6 vdd vddl vss lane_load
xdummy6 tap6 vdd vss tap_dummy

* path 7
xdcc7 ph7 dcc7_0 dcc7_1 dcc7_2 dcc7_3 dcc7_4 tap7 clkb7 vdd vss dcc
xbuf7 clkb7 clk7 vdd vss phbuf
xlane7_0 clk7 vdd vddl vss lane_load
xlane7_1 clk7 vdd vddl vss lane_load
xlane7_2 clk7 vdd vddl vss lane_load
xlane7_3 clk7 vdd vddl vss lane_load
xdummy7 tap7 vdd vss tap_dummy

.ends phasegen
