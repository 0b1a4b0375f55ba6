* rxpll top level: every analog block as transistors, digital controls as ports
.subckt rxpll vdd vddl vss ref rst osc_en cp_en preset band0 band1 band2 band3 band4 band5 band6
+ prog0 prog1 prog2 swallow0 swallow1
+ dcc0_0 dcc0_1 dcc0_2 dcc0_3 dcc0_4 dcc1_0 dcc1_1 dcc1_2 dcc1_3 dcc1_4 dcc2_0 dcc2_1 dcc2_2 dcc2_3 dcc2_4 dcc3_0 dcc3_1 dcc3_2 dcc3_3 dcc3_4 dcc4_0 dcc4_1 dcc4_2 dcc4_3 dcc4_4 dcc5_0 dcc5_1 dcc5_2 dcc5_3 dcc5_4 dcc6_0 dcc6_1 dcc6_2 dcc6_3 dcc6_4 dcc7_0 dcc7_1 dcc7_2 dcc7_3 dcc7_4
+ sel0 sel1 sel2 chop clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb duty_hi vctrl

* bias and preset voltage
xbias osc_en vpreset isnk_cp isrc_cp isnk_amp isrc_amp isnk_det isnk_ring enb vdd vss bias

* detector, pump and clamp amplifier, filter
xpfd ref fb up upb dn dnb vdd vss pfd
xpump up upb dn dnb cp_en vctrl dummy vctrl_avg balance isnk_cp isrc_cp vdd vss pump
xamp dummy vctrl_avg balance cp_en isnk_amp isrc_amp vdd vss pump_amp
xfilter vctrl vpreset preset vdd vss filter

* oscillator
xring osc_en vctrl band0 band1 band2 band3 band4 band5 band6 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 enb isnk_ring vdd vss ring

* phases to the lanes, divider tap on path 0
xphasegen ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ dcc0_0 dcc0_1 dcc0_2 dcc0_3 dcc0_4 dcc1_0 dcc1_1 dcc1_2 dcc1_3 dcc1_4 dcc2_0 dcc2_1 dcc2_2 dcc2_3 dcc2_4 dcc3_0 dcc3_1 dcc3_2 dcc3_3 dcc3_4 dcc4_0 dcc4_1 dcc4_2 dcc4_3 dcc4_4 dcc5_0 dcc5_1 dcc5_2 dcc5_3 dcc5_4 dcc6_0 dcc6_1 dcc6_2 dcc6_3 dcc6_4 dcc7_0 dcc7_1 dcc7_2 dcc7_3 dcc7_4
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 tap vdd vddl vss phasegen
xdivider tap prog0 prog1 prog2 swallow0 swallow1 rst fb vdd vss divider
xduty clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 sel0 sel1 sel2 chop isnk_det duty_hi vdd vss duty_detector

* the reference input net is driven from outside, so its wire load sits here
cref ref vss {cwire*cscale}
.ends
