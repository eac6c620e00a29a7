tia input-referred noise with the detector

.include $ROOT/benches/detector.inc

Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbn_pi vbn_ck vdd 0 bias

Vpat pat 0 0.503937
Xdetector pat inp inn detector
Xpads inp inn pads

* test current at the illuminated pad
Itest 0 inp dc 0 ac 1

Xtia inp inn outp outn vbn_tia vdd 0 tia

Rcal cal_en_drive cal_en 1k
Vcal cal_en_drive 0 0
Xla outp outn la_outp la_outn cal_en vbn_la vdd 0 la

.control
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
