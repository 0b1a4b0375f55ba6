* swap stages from the behavioural loop to the transistor loop, with the ports of rxpll
* the behavioural ring drives the divider directly, so the lane clocks and duty_hi are left open

* the filter and the detector as transistors
.subckt rxpll_swap_detector vdd vddl vss ref rst osc_en cp_en preset band0 band1 band2 band3 band4 band5 band6
+ prog0 prog1 prog2 swallow0 swallow1
+ dcc0_0 dcc0_1 dcc0_2 dcc0_3 dcc0_4 dcc1_0 dcc1_1 dcc1_2 dcc1_3 dcc1_4 dcc2_0 dcc2_1 dcc2_2 dcc2_3 dcc2_4 dcc3_0 dcc3_1 dcc3_2 dcc3_3 dcc3_4 dcc4_0 dcc4_1 dcc4_2 dcc4_3 dcc4_4 dcc5_0 dcc5_1 dcc5_2 dcc5_3 dcc5_4 dcc6_0 dcc6_1 dcc6_2 dcc6_3 dcc6_4 dcc7_0 dcc7_1 dcc7_2 dcc7_3 dcc7_4
+ sel0 sel1 sel2 chop clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb duty_hi vctrl
xpfd ref fb up upb dn dnb vdd vss pfd
xpump up upb dn dnb cp_en vctrl vdd vss pump_behav
xfilter vctrl vpreset preset vdd vss filter
xring osc_en vctrl band0 band1 band2 band3 band4 band5 band6 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring_behav
xdivider ph0 prog0 prog1 prog2 swallow0 swallow1 rst fb vdd vss divider_behav
.ends rxpll_swap_detector

* the detector, bias, pump, clamp amplifier and filter as transistors
.subckt rxpll_swap_pump vdd vddl vss ref rst osc_en cp_en preset band0 band1 band2 band3 band4 band5 band6
+ prog0 prog1 prog2 swallow0 swallow1
+ dcc0_0 dcc0_1 dcc0_2 dcc0_3 dcc0_4 dcc1_0 dcc1_1 dcc1_2 dcc1_3 dcc1_4 dcc2_0 dcc2_1 dcc2_2 dcc2_3 dcc2_4 dcc3_0 dcc3_1 dcc3_2 dcc3_3 dcc3_4 dcc4_0 dcc4_1 dcc4_2 dcc4_3 dcc4_4 dcc5_0 dcc5_1 dcc5_2 dcc5_3 dcc5_4 dcc6_0 dcc6_1 dcc6_2 dcc6_3 dcc6_4 dcc7_0 dcc7_1 dcc7_2 dcc7_3 dcc7_4
+ sel0 sel1 sel2 chop clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb duty_hi vctrl
xpfd ref fb up upb dn dnb vdd vss pfd
xbias osc_en vpreset isnk_cp isrc_cp isnk_amp isrc_amp isnk_det isnk_ring enb vdd vss bias
xpump up upb dn dnb cp_en vctrl dummy vctrl_avg balance isnk_cp isrc_cp vdd vss pump
xamp dummy vctrl_avg balance cp_en isnk_amp isrc_amp vdd vss pump_amp
xfilter vctrl vpreset preset vdd vss filter
xring osc_en vctrl band0 band1 band2 band3 band4 band5 band6 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring_behav
xdivider ph0 prog0 prog1 prog2 swallow0 swallow1 rst fb vdd vss divider_behav
.ends rxpll_swap_pump

* every block but the ring and the phase generator as transistors
.subckt rxpll_swap_divider vdd vddl vss ref rst osc_en cp_en preset band0 band1 band2 band3 band4 band5 band6
+ prog0 prog1 prog2 swallow0 swallow1
+ dcc0_0 dcc0_1 dcc0_2 dcc0_3 dcc0_4 dcc1_0 dcc1_1 dcc1_2 dcc1_3 dcc1_4 dcc2_0 dcc2_1 dcc2_2 dcc2_3 dcc2_4 dcc3_0 dcc3_1 dcc3_2 dcc3_3 dcc3_4 dcc4_0 dcc4_1 dcc4_2 dcc4_3 dcc4_4 dcc5_0 dcc5_1 dcc5_2 dcc5_3 dcc5_4 dcc6_0 dcc6_1 dcc6_2 dcc6_3 dcc6_4 dcc7_0 dcc7_1 dcc7_2 dcc7_3 dcc7_4
+ sel0 sel1 sel2 chop clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb duty_hi vctrl
xpfd ref fb up upb dn dnb vdd vss pfd
xbias osc_en vpreset isnk_cp isrc_cp isnk_amp isrc_amp isnk_det isnk_ring enb vdd vss bias
xpump up upb dn dnb cp_en vctrl dummy vctrl_avg balance isnk_cp isrc_cp vdd vss pump
xamp dummy vctrl_avg balance cp_en isnk_amp isrc_amp vdd vss pump_amp
xfilter vctrl vpreset preset vdd vss filter
xring osc_en vctrl band0 band1 band2 band3 band4 band5 band6 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring_behav
xdivider ph0 prog0 prog1 prog2 swallow0 swallow1 rst fb vdd vss divider
.ends rxpll_swap_divider

* the settling run: detector, bias, pump, clamp amplifier and filter as transistors, and the ring
* with the divider as one phase integrator fitted to the transistor ring at the corner
.subckt rxpll_settle vdd vddl vss ref rst osc_en cp_en preset band0 band1 band2 band3 band4 band5 band6
+ prog0 prog1 prog2 swallow0 swallow1
+ dcc0_0 dcc0_1 dcc0_2 dcc0_3 dcc0_4 dcc1_0 dcc1_1 dcc1_2 dcc1_3 dcc1_4 dcc2_0 dcc2_1 dcc2_2 dcc2_3 dcc2_4 dcc3_0 dcc3_1 dcc3_2 dcc3_3 dcc3_4 dcc4_0 dcc4_1 dcc4_2 dcc4_3 dcc4_4 dcc5_0 dcc5_1 dcc5_2 dcc5_3 dcc5_4 dcc6_0 dcc6_1 dcc6_2 dcc6_3 dcc6_4 dcc7_0 dcc7_1 dcc7_2 dcc7_3 dcc7_4
+ sel0 sel1 sel2 chop clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb duty_hi vctrl
+ params: fnom=4.5e9 f0=4.5e9 vfit=0.35 gain=1.8e9 curvature=0 divide=18 phase0=0 fine_step=0 fine_window=0.06
+ fine_until=0
xpfd ref fb up upb dn dnb vdd vss pfd
xbias osc_en vpreset isnk_cp isrc_cp isnk_amp isrc_amp isnk_det isnk_ring enb vdd vss bias
xpump up upb dn dnb cp_en vctrl dummy vctrl_avg balance isnk_cp isrc_cp vdd vss pump
xamp dummy vctrl_avg balance cp_en isnk_amp isrc_amp vdd vss pump_amp
xfilter vctrl vpreset preset vdd vss filter
Nosc vctrl fb slip vdd vss ring_divided_model
.model ring_divided_model ring_divided fnom={fnom} f0={f0} vfit={vfit} gain={gain} curvature={curvature}
+ divide={divide} phase0={phase0} fine_step={fine_step} fine_window={fine_window} fine_until={fine_until}
cref ref vss {cwire*cscale}
cfb fb vss {cwire*cscale}
.ends rxpll_settle
