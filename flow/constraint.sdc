# times in ps, loads in fF
set ck2_period 500
set word_period [expr {4 * $ck2_period}]

# clocks
create_clock -name ck2 -period $ck2_period [get_ports ck2]

# The divider's flop drives word_clk through an inverter, so the clock is
# created on the flop's inverting output.
create_generated_clock -name word_clk -source [get_ports ck2] -divide_by 4 -invert \
  [get_pins {capture.slot[1]$_DFF_PN0_/QN}]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# derates for sign-off
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# demultiplexer outputs change on the fall of ck2
set demux_inputs [get_ports {d0q[*] d1q[*] e0q[*] e1q[*]}]
set_input_delay -clock ck2 -clock_fall -max 50 $demux_inputs
set_input_delay -clock ck2 -clock_fall -min 20 $demux_inputs

# register port and outputs on the word clock
set register_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set_input_delay -clock word_clk -max [expr {0.2 * $word_period}] $register_inputs
set_input_delay -clock word_clk -min 0 $register_inputs
set outputs [get_ports -filter "direction == output" *]
set_output_delay -clock word_clk -max [expr {0.2 * $word_period}] $outputs
set_output_delay -clock word_clk -min 0 $outputs

# The reset is asynchronous and only reaches the synchroniser, so its
# assertion keeps a bound of one ck2 period and no hold check.
set_max_delay $ck2_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The word is loaded at slot 3, two ck2 cycles before word_clk rises, and
# held for four, so the crossing gets two ck2 cycles of setup.
set word_loads [get_cells {capture.data_word[*]* capture.edge_word[*]*}]
set_multicycle_path -setup -start 2 -from $word_loads -to [get_clocks word_clk]
set_multicycle_path -hold -start 1 -from $word_loads -to [get_clocks word_clk]

set_load 2 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
