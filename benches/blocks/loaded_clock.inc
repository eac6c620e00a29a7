* the data clock buffer with its clkload, driven by the replayed interpolator outputs
* pidp and pidn, through the lane top's routes, its coupling nodes started at the clock
* deck's state
Xckd pidp pidn ckd ckdb vdd 0 clkbuf
Xr_clk_d ckd clk_d 0 route path=3
Xr_clk_db ckdb clk_db 0 route path=3
Xloadd clk_d clk_db vdd 0 clkload
.ic v(xckd.bias_p)={buffer_bias_p} v(xckd.bias_n)={buffer_bias_n}
