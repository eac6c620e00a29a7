* the data clock buffer with its clkload, driven by the replayed interpolator outputs
* pidp and pidn
Xckd pidp pidn clk_d clk_db vdd 0 clkbuf
Xloadd clk_d clk_db vdd 0 clkload
