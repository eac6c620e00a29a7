* behavioural stand-in of the demultiplexer, for debugging the lane bench only
.subckt demux d ck_launch ck_align ck4 ck2 q3 q2 q1 q0 vdd vss
a1 [d ck_launch ck_align ck2] [dd dl da dc] dm_in
a2 dd dl nul nul r1 r1n dm_flop
a3 r1 da nul nul s0 s0n dm_flop
a4 s0 da nul nul s1 s1n dm_flop
a5 s1 da nul nul s2 s2n dm_flop
a6 s2 da nul nul s3 s3n dm_flop
a7 dc dcn dm_inv
a8 s3 dcn nul nul o0 o0n dm_flop
a9 s2 dcn nul nul o1 o1n dm_flop
a10 s1 dcn nul nul o2 o2n dm_flop
a11 s0 dcn nul nul o3 o3n dm_flop
a12 [o3 o2 o1 o0] [q3 q2 q1 q0] dm_out
.model dm_in adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-13 fall_delay=1e-13)
.model dm_flop d_dff(clk_delay=15e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model dm_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dm_out dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends
