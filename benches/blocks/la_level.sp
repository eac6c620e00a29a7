* limiting amplifier swing against supply, slicers left out as they draw no dc current
.include ../header.spice
.include ../cells.inc
.include values.inc
.csparam supply={vdd}

Vdd vdd 0 {vdd}
.include $ROOT/benches/blocks/bias.inc
Vdifference difference 0 PWL(0 0 50p 0.25 300p 0.25 350p -0.25 600p -0.25)
.include $ROOT/benches/blocks/la_drive.inc

.options klu
.control
* supply a step high, then a step low, set before any analysis so that the vectors
* stay in the constant plot
let supply_step = 10e-3
let high = supply + supply_step
let low = supply - supply_step
echo "supply_step = $&supply_step"
set wr_singlescale
set wr_vecnames

alter vdd dc = $&high
tran 1p 600p 0 1p
let tlast = time[length(time) - 1]
echo "reached = $&tlast 600e-12"
wrdata level0.txt v(slp) v(sln)

alter vdd dc = $&low
tran 1p 600p 0 1p
let tlast = time[length(time) - 1]
echo "reached = $&tlast 600e-12"
wrdata level1.txt v(slp) v(sln)
.endc
.end
