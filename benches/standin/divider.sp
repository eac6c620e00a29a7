* behavioural stand-in of the divider, for debugging the lane bench only
.subckt divider clk clkb rstb ck4 ck4b ck2 ck2b vdd vss
a1 [clk rstb] [dclk drst] dv_in
a2 d4n dclk nul drstn d4 d4n dv_flop
a3 d2n d4 nul drstn d2 d2n dv_flop
a4 drst drstn dv_inv
a5 [d4 d4n d2 d2n] [ck4 ck4b ck2 ck2b] dv_out
.model dv_in adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-13 fall_delay=1e-13)
.model dv_flop d_dff(clk_delay=15e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model dv_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dv_out dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends
