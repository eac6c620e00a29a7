* behavioural stand-in of the slicer, for debugging the lane bench only
.subckt slicer inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss
Btr tr vss V = (1 - 2 * (v(trim5) > 0.35)) * 1.3m * ((v(trim4) > 0.35) * 16 + (v(trim3) > 0.35) * 8 + (v(trim2) > 0.35) * 4 + (v(trim1) > 0.35) * 2 + (v(trim0) > 0.35))
Bx x vss V = v(inp) - v(inn) + v(tr)
a1 [%v(x)] [dx] sl_sense
a2 [clk] [dclk] sl_clock
a3 dx dclk nul nul dq dqb sl_flop
a4 [dq dqb] [q qb] sl_out
.model sl_sense adc_bridge(in_low=0 in_high=0 rise_delay=1e-13 fall_delay=1e-13)
.model sl_clock adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-13 fall_delay=1e-13)
.model sl_flop d_dff(clk_delay=30e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model sl_out dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends
