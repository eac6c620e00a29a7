* bias start-up from a supply ramp

* supply from zero over 1 us through the bench network
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply supply_series {0.2*res_scale}
Lsupply supply_series vdd 0.5n
Cdie vdd 0 {1n*cap_scale}

* bias and its loads
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias
.include $ROOT/benches/bias_lines.inc

* limiting amplifier at rest, its inputs at 0.5 V at 0.7 V of supply
Einput input 0 vdd 0 0.714
Rinp input inp 100
Rinn input inn 100
Rcal cal_en 0 1k
Xla inp inn outp outn cal_en vbn_la vbs_la vdd 0 la

.control
tran 2n 3u 0 2n
let tlast = time[length(time) - 1]
echo "tlast_us = $&tlast"
let supply_end = v(vdd)[length(time) - 1]
echo "supply_end = $&supply_end"

* settled current a fin of each line, and the last time it was 1% away
let current_tia = -i(Vsense_tia)/10e-6
let line_vbn_tia_ua = current_tia[length(time) - 1]
let error_tia = abs(current_tia/line_vbn_tia_ua - 1)
meas tran settle_tia when error_tia=0.01 cross=last
let settle_vbn_tia_us = settle_tia*1e6
echo "line_vbn_tia_ua = $&line_vbn_tia_ua"
echo "settle_vbn_tia_us = $&settle_vbn_tia_us"

let current_la = -i(Vsense_la)/10e-6
let line_vbn_la_ua = current_la[length(time) - 1]
let error_la = abs(current_la/line_vbn_la_ua - 1)
meas tran settle_la when error_la=0.01 cross=last
let settle_vbn_la_us = settle_la*1e6
echo "line_vbn_la_ua = $&line_vbn_la_ua"
echo "settle_vbn_la_us = $&settle_vbn_la_us"

let current_sla = -i(Vsense_sla)/10e-6
let line_vbs_la_ua = current_sla[length(time) - 1]
let error_sla = abs(current_sla/line_vbs_la_ua - 1)
meas tran settle_sla when error_sla=0.01 cross=last
let settle_vbs_la_us = settle_sla*1e6
echo "line_vbs_la_ua = $&line_vbs_la_ua"
echo "settle_vbs_la_us = $&settle_vbs_la_us"

let current_spi = -i(Vsense_spi)/10e-6
let line_vbs_pi_ua = current_spi[length(time) - 1]
let error_spi = abs(current_spi/line_vbs_pi_ua - 1)
meas tran settle_spi when error_spi=0.01 cross=last
let settle_vbs_pi_us = settle_spi*1e6
echo "line_vbs_pi_ua = $&line_vbs_pi_ua"
echo "settle_vbs_pi_us = $&settle_vbs_pi_us"
.endc
.end
