limiting amplifier offset loop settling after a calibration

.param common=0.5
.param rsource=100
.param offset=45m

Vdd vdd 0 {vdd}
Vrest rest 0 {vdd}

* bias
Iref 0 iref 20u
Rref iref 0 {1meg*res_scale}
Xbias iref vbn_tia vbn_la vbs_la vbs_pi rest 0 bias
.include $ROOT/benches/bias_lines.inc

* offset from the tia through 100 ohm a side
* 45 mV is the offset the loop covers at the tia output.
Vinp drivep 0 dc {common+offset/2} ac 0.5
Vinn driven 0 dc {common-offset/2} ac 0.5 180
Rinp drivep inp {rsource*res_scale}
Rinn driven inn {rsource*res_scale}

* cal_en high from 100 ns for the calibration's 432 words of 2 ns, falling at 964 ns
* Each 50 ps edge is written in 5 ps pieces, because the solver's steps of 20 ps or more
* across an edge collapse the time step while the output stage's tail gate is switched.
Vcal calsource 0 pwl(0 0 100n 0
+ 100.005n {0.1*vdd} 100.01n {0.2*vdd} 100.015n {0.3*vdd} 100.02n {0.4*vdd} 100.025n {0.5*vdd}
+ 100.03n {0.6*vdd} 100.035n {0.7*vdd} 100.04n {0.8*vdd} 100.045n {0.9*vdd} 100.05n {vdd}
+ 964.05n {vdd}
+ 964.055n {0.9*vdd} 964.06n {0.8*vdd} 964.065n {0.7*vdd} 964.07n {0.6*vdd} 964.075n {0.5*vdd}
+ 964.08n {0.4*vdd} 964.085n {0.3*vdd} 964.09n {0.2*vdd} 964.095n {0.1*vdd} 964.1n 0)
Rcal calsource cal_en {1k*res_scale}

Xla inp inn outp outn cal_en vbn_la vbs_la vdd 0 la

* four slicers in evaluation
* The clock is held high, because with it low the slicer tail floats and the operating point fails.
Vclock clock 0 {vdd}
Rtrim trim 0 {1k*res_scale}
Xslicer1 outp outn clock trim trim trim trim trim trim q1 qb1 vbs_la rest 0 slicer
Xslicer2 outp outn clock trim trim trim trim trim trim q2 qb2 vbs_la rest 0 slicer
Xslicer3 outp outn clock trim trim trim trim trim trim q3 qb3 vbs_la rest 0 slicer
Xslicer4 outp outn clock trim trim trim trim trim trim q4 qb4 vbs_la rest 0 slicer

* slicers decided
* With the clock held high the operating point leaves each regenerative latch and its nand latch
* on their balanced point, which is unstable. Trapezoidal steps of 200 ps then ring and grow, and
* short gear steps collapse as the latches regenerate, so each slicer starts decided.
.ic v(xslicer1.out)={vdd} v(xslicer1.outb)=0 v(q1)={vdd} v(qb1)=0
.ic v(xslicer2.out)={vdd} v(xslicer2.outb)=0 v(q2)={vdd} v(qb2)=0
.ic v(xslicer3.out)={vdd} v(xslicer3.outb)=0 v(q3)={vdd} v(qb3)=0
.ic v(xslicer4.out)={vdd} v(xslicer4.outb)=0 v(q4)={vdd} v(qb4)=0

* Trapezoidal integration, because second-order gear collapses the time step at cal_en's edges
* at ff and tt even with every bias line held by an ideal source.
.option reltol=1e-4
.option klu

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
* midband gain, to refer the output to the input
ac lin 1 1g 1g
let midband = abs(v(outp) - v(outn))
set gain = $&midband
echo "settle_gain = $gain"

* the loop's closed-loop corner, for the time constant it predicts
ac dec 40 10k 1g
let response = db(v(outp) - v(outn))
meas ac top find response at=1e9
let drop = top - 3
meas ac corner when response=drop rise=1
let tau_ac_ns = 1e9 / (2 * 3.14159265 * corner)
let corner_mhz = corner / 1e6
echo "settle_corner_mhz = $&corner_mhz"
echo "settle_tau_ac_ns = $&tau_ac_ns"

tran 10p 2400n 0 200p
let tlast = time[length(time) - 1]
echo "tlast_ns = $&tlast"
let output = v(outp) - v(outn)
let lowpass = v(xla.lpp) - v(xla.lpn)
let falling = 964.075n

* settled state, before cal_en
meas tran out_settled find output at=90n
meas tran lowpass_settled find lowpass at=90n
meas tran lowpass_at_fall find lowpass at=$&falling
let lowpass_lost_pct = 100 * (1 - lowpass_at_fall / lowpass_settled)
echo "settle_lowpass_lost_pct = $&lowpass_lost_pct"

* output error against the settled state after cal_en falls, at the slicers
let deviation = abs(output - out_settled)
let after_switch = falling + 5n
meas tran error_start find deviation at=$&after_switch
let start_mv = error_start * 1e3
echo "settle_error_start_mv = $&start_mv"

* time constant from the decay to 1/e
let level = error_start / 2.718281828
meas tran at_level when deviation=$&level fall=1 from=$&after_switch
let tau_ns = (at_level - after_switch) * 1e9
echo "settle_tau_ns = $&tau_ns"

* decay for the wait check, which takes the logic's wait from its register reset
let since_fall_ns = (time - falling) * 1e9
let deviation_mv = deviation * 1e3
wrdata settle_decay.txt since_fall_ns deviation_mv
.endc
.end
