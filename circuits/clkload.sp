.subckt clkload clk clkb vdd vss

* gate load of the divider and the four retimers on the data clock
* 10 fins: two launch stages and the divider on clk_d
Nclk_n clk_stub clk vss vss nmos_lvt nfin=10
Nclk_p clk_stub clk vdd vdd pmos_lvt nfin=10
* 22 fins: two alignment latches, D1 and E1 retimers and the divider on clk_db
Nclkb_n clkb_stub clkb vss vss nmos_lvt nfin=22
Nclkb_p clkb_stub clkb vdd vdd pmos_lvt nfin=22

Cw_clk_stub clk_stub vss {0.15f*cap_scale}
Cw_clkb_stub clkb_stub vss {0.15f*cap_scale}

.ends
