limiting amplifier with data at the input and cal_en asserted

.param common=0.5
.param rsource=100
.param swing=60m

Vdd vdd 0 {vdd}
Vrest rest 0 {vdd}

* bias
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbs_la vbs_pi rest 0 bias
.include $ROOT/benches/bias_lines.inc

* 8 GHz square from the tia, 100 ohm a side for its output stage
* The input rests at its mean until 1 ns, so the offset loop starts settled.
Vinp drivep 0 pwl(0 {common} 1n {common} 1.0075n {common+swing/2} 1.055n {common+swing/2}
+ 1.07n {common-swing/2} 1.1175n {common-swing/2} 1.1325n {common+swing/2} r=1.0075n)
Vinn driven 0 pwl(0 {common} 1n {common} 1.0075n {common-swing/2} 1.055n {common-swing/2}
+ 1.07n {common+swing/2} 1.1175n {common+swing/2} 1.1325n {common-swing/2} r=1.0075n)
Rinp drivep inp {rsource}
Rinn driven inn {rsource}

* cal_en rises at 3 ns
Vcal calsource 0 pulse(0 {vdd} 3n 15p 15p 1 2)
Rcal calsource cal_en 1k

Xla inp inn outp outn cal_en vbn_la vbs_la vdd 0 la

* four slicers in evaluation
* The clock is held high, because with it low the slicer tail floats and the operating point fails.
Vclock clock 0 {vdd}
Rtrim trim 0 1k
Xslicer1 outp outn clock trim trim trim trim trim trim q1 qb1 vbs_la rest 0 slicer
Xslicer2 outp outn clock trim trim trim trim trim trim q2 qb2 vbs_la rest 0 slicer
Xslicer3 outp outn clock trim trim trim trim trim trim q3 qb3 vbs_la rest 0 slicer
Xslicer4 outp outn clock trim trim trim trim trim trim q4 qb4 vbs_la rest 0 slicer

.options klu
.control
op
* bias lines at the operating point
* A line under 4 uA a fin, 40% of its 10 uA, is a bias that did not start, so the deck stops before any figure.
let line_vbn_tia_ua = -i(Vsense_tia)/10e-6
let line_vbn_la_ua = -i(Vsense_la)/10e-6
let line_vbs_la_ua = -i(Vsense_sla)/10e-6
let line_vbs_pi_ua = -i(Vsense_spi)/10e-6
echo "line_vbn_tia_ua = $&line_vbn_tia_ua"
echo "line_vbn_la_ua = $&line_vbn_la_ua"
echo "line_vbs_la_ua = $&line_vbs_la_ua"
echo "line_vbs_pi_ua = $&line_vbs_pi_ua"
let lines_low = (line_vbn_tia_ua lt 4) + (line_vbn_la_ua lt 4) + (line_vbs_la_ua lt 4) + (line_vbs_pi_ua lt 4)
if lines_low > 0
  echo "bias line under 4 uA a fin"
  quit 1
end
tran 0.5p 7n
let tlast = time[length(time) - 1]
echo "tlast_ns = $&tlast"
let output = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2

* data at the output before cal_en
meas tran data_high max output from=1.5n to=3n
meas tran data_low min output from=1.5n to=3n
let data_pp = (data_high - data_low) * 1e3
echo "data_pp_mv = $&data_pp"

* residual with cal_en high, after the tails have switched
meas tran residual_high max output from=4n to=7n
meas tran residual_low min output from=4n to=7n
let residual = max(abs(residual_high), abs(residual_low)) * 1e3
echo "cal_residual_mv = $&residual"

* common mode with and without cal_en
meas tran cm_data avg cm from=1.5n to=3n
meas tran cm_cal avg cm from=4n to=7n
let cm_shift = (cm_cal - cm_data) * 1e3
echo "cm_data = $&cm_data"
echo "cm_shift_mv = $&cm_shift"
.endc
.end
