* limiting amplifier, la_ramp
.include ../header.spice
.include ../cells.inc
.include values.inc

Vdd vdd 0 {vdd}
.include $ROOT/benches/blocks/bias.inc
* parked at -250 mV before the ramp, fast against the offset loop
Vdifference difference 0 PWL(0 0 100p 0 150p -0.25 300p -0.25 2300p 0.25 2400p 0.25)
.include $ROOT/benches/blocks/la_drive.inc
.include $ROOT/benches/blocks/slicer_loads.inc

.options klu
.control
tran 1p 2.4e-9 300p 1p
let tlast = time[length(time) - 1]
echo "reached = $&tlast 2.4e-9"
set wr_singlescale
set wr_vecnames
wrdata la_ramp.txt v(lainp) v(lainn) v(xla.stage1p) v(xla.stage1n) v(xla.stage2p) v(xla.stage2n) v(slp) v(sln)
.endc
.end
