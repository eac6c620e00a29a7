* the data clock buffer with its clkload, driven by the replayed interpolator outputs
* pidp and pidn, its coupling nodes started at the clock deck's state
Xckd pidp pidn clk_d clk_db vdd 0 clkbuf
Xloadd clk_d clk_db vdd 0 clkload
.ic v(xckd.bias_p)={buffer_bias_p} v(xckd.bias_n)={buffer_bias_n}
