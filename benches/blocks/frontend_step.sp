* front end step response from the operating point at the PRBS7 mean
.include ../header.spice
.include ../cells.inc
.include $ROOT/benches/blocks/levels.inc

Vdd vdd 0 {vdd}
.include $ROOT/benches/blocks/bias.inc
Vpat pat 0 PWL(0 {pattern_mean} {t_step} {pattern_mean} {t_step + 10p} {pattern_mean + step_delta})
.include $ROOT/benches/blocks/front_end.inc
.include $ROOT/benches/blocks/slicer_loads.inc

.options klu
.control
tran 1p 2.6e-9 0 1p
let tlast = time[length(time) - 1]
echo "reached = $&tlast 2.6e-9"
set wr_singlescale
set wr_vecnames
wrdata frontend_step.txt v(tiap) v(tian) v(xla.stage1p) v(xla.stage1n) v(xla.stage2p) v(xla.stage2n) v(slp) v(sln)
.endc
.end
