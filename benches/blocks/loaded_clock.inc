* the data clock buffer with its clkload, driven by the replayed interpolator outputs
* pidp and pidn, through the lane top's routes
Xckd pidp pidn ckd ckdb vdd 0 clkbuf
Xr_clk_d ckd clk_d 0 route path=3
Xr_clk_db ckdb clk_db 0 route path=3
Xloadd clk_d clk_db vdd 0 clkload
