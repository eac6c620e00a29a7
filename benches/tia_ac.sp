tia small-signal response with the detector

.include $ROOT/benches/detector.inc

Vdd vdd 0 {vdd}
Vsupply_tia vdd vdd_tia 0
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbn_pi vbn_ck vdd 0 bias

* pattern held at the prbs7 mean
Vpat pat 0 dc 0.503937 ac 1
Xdetector pat strip_p strip_n detector
Vpad_p strip_p inp 0
Vpad_n strip_n inn 0
Xpads inp inn pads

Xtia inp inn outp outn vbn_tia vdd_tia 0 tia

* limiting amplifier as the load
Rcal cal_en_drive cal_en 1k
Vcal cal_en_drive 0 0
Xla outp outn la_outp la_outn cal_en vbn_la vdd 0 la

.options klu
.control
op
let output_cm = (v(outp) + v(outn))/2
let output_offset_mv = (v(outp) - v(outn))*1e3
let input_cm = (v(inp) + v(inn))/2
let supply_ma = i(Vsupply_tia)*1e3
let power_mw = supply_ma*v(vdd)
echo "output_cm = $&output_cm"
echo "output_offset_mv = $&output_offset_mv"
echo "input_cm = $&input_cm"
echo "supply_ma = $&supply_ma"
echo "power_mw = $&power_mw"

ac dec 100 1meg 100g
let output = v(outp) - v(outn)
let pad_current = i(Vpad_n) - i(Vpad_p)
let zt_db = db(output/pad_current)
let tia_db = zt_db - zt_db[0]
let response_db = db(output) - db(output[0])
meas ac zt_lf find zt_db at=1meg
meas ac response_8g find response_db at=8g
meas ac bandwidth when response_db=-3 fall=1
meas ac tia_8g find tia_db at=8g
meas ac response_peak max response_db
let zt_dbohm = zt_lf
let bw_ghz = bandwidth/1e9
let flat_8g_db = response_8g
let tia_peaking_8g_db = tia_8g
let peak_db = response_peak
echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "flat_8g_db = $&flat_8g_db"
echo "tia_peaking_8g_db = $&tia_peaking_8g_db"
echo "peak_db = $&peak_db"

* feedback pole removed, so the zero-nested path only lowers the gain
alter @c.xtia.czero_p[capacitance] = 1e-18
alter @c.xtia.czero_n[capacitance] = 1e-18
ac dec 100 1meg 100g
let output = v(outp) - v(outn)
let response_db = db(output) - db(output[0])
meas ac response_8g_without find response_db at=8g
let zero_lift_8g_db = ac1.response_8g - response_8g_without
echo "zero_lift_8g_db = $&zero_lift_8g_db"
.endc

.end
