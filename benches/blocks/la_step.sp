* limiting amplifier, la_step
.include ../header.spice
.include ../cells.inc
.include values.inc
.include $ROOT/benches/blocks/levels.inc

Vdd vdd 0 {vdd}
.include $ROOT/benches/blocks/bias.inc
Vdifference difference 0 PWL(0 0 {t_step} 0 {t_step + 10p} 5m)
.include $ROOT/benches/blocks/la_drive.inc
.include $ROOT/benches/blocks/slicer_loads.inc

.options klu
.control
tran 1p 1.0e-9 0 1p
let tlast = time[length(time) - 1]
echo "reached = $&tlast 1.0e-9"
set wr_singlescale
set wr_vecnames
wrdata la_step.txt v(lainp) v(lainn) v(xla.stage1p) v(xla.stage1n) v(xla.stage2p) v(xla.stage2n) v(slp) v(sln)
.endc
.end
