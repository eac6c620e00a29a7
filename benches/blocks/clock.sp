* both clock paths stepped through every code
.include ../header.spice
.include ../cells.inc
.include values.inc
.csparam clock_settle={clock_settle}
.csparam clock_stop={clock_stop}

Vdd vdd 0 {vdd}
Vsense vdd vdd_path 0
.include $ROOT/benches/blocks/bias.inc
.include clocks.inc
.include selects.inc
.include $ROOT/benches/blocks/clock_path.inc

.options klu
.control
tran 1p $&clock_stop 0 1p
let tlast = time[length(time) - 1]
echo "reached = $&tlast $&clock_stop"
meas tran path_current avg i(vsense) from=$&clock_settle to=$&clock_stop
echo "path_current = $&path_current"
set wr_singlescale
set wr_vecnames
wrdata clock_wave.txt v(clk_d) v(clk_db) v(clk_e) v(clk_eb) v(xckd.second_p) v(pidp) v(pidn) v(xckd.bias_p) v(xckd.bias_n)
.endc
.end
