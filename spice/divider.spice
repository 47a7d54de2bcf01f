* melclk feedback divider

.subckt divider clk p0 p1 p2 p3 fb fb_div2 vdd vss
* 2/3 chain, first cell on the oscillator clock
x1 clk p0 mod2 out1 mod1 vdd vss div23_tspc
x2 out1 p1 mod3 out2 mod2 vdd vss div23
x3 out2 p2 mod4 out3 mod3 vdd vss div23
* last cell ends every cycle, so its modin is tied high
x4 out3 p3 vdd fb mod4 vdd vss div23

* halved feedback clock for the band search
x5 fb fb_div2 vdd vss div2_tspc
.ends divider
