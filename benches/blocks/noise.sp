* input noise with the detector, tia, la and slicer loads
.include ../header.spice
.include ../cells.inc
.include $ROOT/benches/blocks/levels.inc

Vdd vdd 0 {vdd}
.include $ROOT/benches/blocks/bias.inc
Vpat pat 0 {pattern_mean}
.include $ROOT/benches/blocks/front_end.inc
Itest 0 inp dc 0 ac 1
.include $ROOT/benches/blocks/slicer_loads.inc

.control
op
let tia_common = (v(tiap) + v(tian))/2
let la_common = (v(slp) + v(sln))/2
echo "tia_common = $&tia_common"
echo "la_common = $&la_common"

ac lin 1 1meg 1meg
let zt = abs(v(tiap) - v(tian))
echo "zt_ohm = $&zt"

noise v(slp,sln) Itest dec 20 1.2meg 12g
setplot noise2
let input_noise_ua = inoise_total*1e6
echo "input_noise_ua = $&input_noise_ua"
.endc
.end
