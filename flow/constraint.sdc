# lane_logic, ASAP7 units of ps and fF

create_clock -name ck2 -period 500 [get_ports ck2]

# The word clock is declared on the output of its buffer cell rather than on
# the divider flop, because OpenROAD's CTS fails on a generated clock at a
# flop's own output. The buffer must be kept with set_dont_touch in the flow.
create_generated_clock -name word_clk -source [get_ports ck2] -divide_by 4 \
  [get_pins {capture.word_buffer.buffer/Y}]

# crossing from ck2 into the word clock
# The word is loaded on the ck2 fall one and a half ck2 cycles before
# word_clk rises, the transition count of the first three ck2 groups of the
# word before on the fall a ck2 cycle earlier, and each is held for four ck2
# cycles. These registers alone get two ck2 cycles of setup from the fall
# before the word's, and their hold is checked at the ck2 fall after the
# word clock's edge, earlier than either next load.
# The flow names each register's tie cell after it, so the registers are
# found by their clock pins.
set crossing [get_cells -of_objects [get_pins {capture.data_word*/CLK capture.edge_word*/CLK capture.offset_count*/CLK}]]
if { [llength $crossing] != 70 } {
  error "expected 70 registers crossing from capture, found [llength $crossing]"
}
set_multicycle_path -setup -start 2 -from $crossing -to [get_clocks word_clk]
set_multicycle_path -hold -start 1 -from $crossing -to [get_clocks word_clk]

# demultiplexer outputs, launched on the fall of ck2
# The figures are the demultiplexer bench's delay from the fall of ck2 to each
# output and the outputs' 10% to 90% transitions, both read at these pins at
# the end of their routes: the greatest at ss and the least at ff, rounded out
# to the whole ps with at least 0.5 ps to spare. The bench fails when its own
# figures leave these bounds.
set demux_outputs [get_ports {d0q[*] d1q[*] e0q[*] e1q[*]}]
set_input_delay -clock ck2 -clock_fall -max 59 $demux_outputs
set_input_delay -clock ck2 -clock_fall -min 23 $demux_outputs
set_input_transition -rise -max 48 $demux_outputs
set_input_transition -fall -max 36 $demux_outputs
set_input_transition -rise -min 15 $demux_outputs
set_input_transition -fall -min 13 $demux_outputs

# The reset is synchronised on ck2, and its gates on the outputs and the
# word clock act only in reset. The synchroniser's first flop is kept a
# constrained endpoint by a setup check from an input delay of 0, and the
# hold check of that asynchronous input is dropped.
set_input_delay -clock ck2 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n] -to [get_clocks word_clk]
set_false_path -hold -from [get_ports rst_n]
# The word reset's hold leaves ck2 for the word reset's synchroniser and for
# the outputs' gates, where the word reset, still low, masks it.
set hold_stages [get_cells -of_objects [get_pins {word_hold.stages*/CLK}]]
if { [llength $hold_stages] != 8 } {
  error "expected 8 registers holding the word reset, found [llength $hold_stages]"
}
set_false_path -from $hold_stages -to [get_clocks word_clk]

# register bus and outputs, a fifth of the word period
set_input_delay -clock word_clk 400 [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set outputs [get_ports {reg_read_data[*] seld[*] sele[*] trim_d0[*] trim_d1[*] trim_e0[*] trim_e1[*] cal_en word[*] locked failed}]
set_output_delay -clock word_clk 400 $outputs
set_load 2 $outputs

# the word clock leaves within a ck2 cycle of the ck2 edge that toggles it
set_output_delay -clock ck2 0 [get_ports word_clk]
