tia input-referred noise with the detector

.include $ROOT/benches/detector.inc

Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias
.include $ROOT/benches/bias_lines.inc

Vpat pat 0 0.503937
Xdetector pat inp inn detector
Xpads inp inn pads

* test current at the illuminated pad
Itest 0 inp dc 0 ac 1

Xtia inp inn outp outn vbn_tia vdd 0 tia

Rcal cal_en_drive cal_en 1k
Vcal cal_en_drive 0 0
Xla outp outn la_outp la_outn cal_en vbn_la vbs_la vdd 0 la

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
noise v(outp,outn) Itest dec 50 1.2meg 12g
setplot noise2
let input_noise_ua = inoise_total*1e6
let output_noise_mv = onoise_total*1e3
echo "input_noise_ua = $&input_noise_ua"
echo "output_noise_mv = $&output_noise_mv"

* slicer input, which adds the la's own noise
noise v(la_outp,la_outn) Itest dec 50 1.2meg 12g
setplot noise4
let input_noise_la_ua = inoise_total*1e6
let output_noise_la_mv = onoise_total*1e3
echo "input_noise_la_ua = $&input_noise_la_ua"
echo "output_noise_la_mv = $&output_noise_la_mv"
.endc

.end
