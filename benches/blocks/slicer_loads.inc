* four slicers as gate loads on slp and sln, clock held low, trim at zero
.include $ROOT/benches/blocks/slicer.inc
Vhold_clock hold_clock 0 0
Vhold_trim hold_trim 0 0
Xload0 slp sln hold_clock hold_trim hold_trim hold_trim hold_trim hold_trim hold_trim load_q0 load_qb0 vbs_la vdd 0 sampler
Cload_q0 load_q0 0 1f
Xload1 slp sln hold_clock hold_trim hold_trim hold_trim hold_trim hold_trim hold_trim load_q1 load_qb1 vbs_la vdd 0 sampler
Cload_q1 load_q1 0 1f
Xload2 slp sln hold_clock hold_trim hold_trim hold_trim hold_trim hold_trim hold_trim load_q2 load_qb2 vbs_la vdd 0 sampler
Cload_q2 load_q2 0 1f
Xload3 slp sln hold_clock hold_trim hold_trim hold_trim hold_trim hold_trim hold_trim load_q3 load_qb3 vbs_la vdd 0 sampler
Cload_q3 load_q3 0 1f
