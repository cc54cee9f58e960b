* supplies through their pin resistance, ramped from zero with every node at zero
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vdd 1
vrefs refs 0 pwl(0 0 1u {vref})
rref refs vref 10
vrsts rsts 0 pwl(0 0 1u {vrst})
rrst rsts vrst 10

* clock and reset through kit buffers on a bench supply
vio io 0 pwl(0 0 1u {vdd})
vclk clks 0 pulse(0 {vdd} 1u 100p 100p {period/2 - 100p} {period})
xbclk clk clks io 0 sg13g2_buf_2
xbrstn rst_n rstns io 0 sg13g2_buf_2

* inputs through 1 kOhm
rinp inps vinp 1k
rinn inns vinn 1k

xcore vdd 0 vref vrst vinp vinn clk rst_n ready done dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ trim5 trim4 trim3 trim2 trim1 trim0 kawa_sar_core

.save v(rst_n) v(ready) v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(inps) v(inns) v(sup) v(refs) v(rsts) i(vsup) i(vrefs) i(vrsts)
+ v(xcore.top_lp) v(xcore.top_ln) v(xcore.top_mp) v(xcore.top_mn)
