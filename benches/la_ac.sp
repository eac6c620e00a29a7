limiting amplifier small-signal response with the offset loop closed

.param common=0.5
.param rsource=100

Vdd vdd 0 {vdd}
Vrest rest 0 {vdd}

* bias
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbs_la vbs_pi rest 0 bias
.include $ROOT/benches/bias_lines.inc

* input from the tia
* 100 ohm a side stands for the tia output stage
Vinp drivep 0 dc {common} ac 0.5
Vinn driven 0 dc {common} ac 0.5 180
Rinp drivep inp {rsource}
Rinn driven inn {rsource}

Vcal calsource 0 0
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
let output_cm = (v(outp) + v(outn)) / 2
let power = -i(Vdd) * v(vdd) * 1e3
echo "output_cm = $&output_cm"
echo "power_mw = $&power"

ac dec 40 10k 200g
let gain = db(v(outp) - v(outn))
meas ac midband find gain at=1e9
meas ac peak max gain
let drop = midband - 3
meas ac upper when gain=drop fall=last
meas ac lower when gain=drop rise=1
let bw = upper / 1e9
let hp = lower / 1e6
echo "gain_db = $&midband"
echo "peak_db = $&peak"
echo "bw_ghz = $&bw"
echo "hp_corner_mhz = $&hp"
.endc
.end
