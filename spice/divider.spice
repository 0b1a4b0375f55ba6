* rxpll feedback divider, n = 4p + s with a tspc 4/5 prescaler

* prog2 has no load: a two-bit program counter loaded with 00 already counts four
* prescaler cycles, which covers p = 1 to 4 and so every n from 14 to 18
.subckt divider clk prog0 prog1 prog2 swallow0 swallow1 rst fb vdd vss
xprescaler clk rst mc clki rs rsb q1b pclk vdd vss div_prescaler
xcounter pclk prog0 prog1 swallow0 swallow1 rs rsb mc c0 c1b vdd vss div_counter
xretime clki c1b c0 q1b fb vdd vss div_retime
.ends divider
