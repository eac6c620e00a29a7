limiting amplifier offset loop range and the dummy pair offset

.param common=0.5
.param rsource=100

Vdd vdd 0 {vdd}
Vrest rest 0 {vdd}

* bias
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbn_pi vbn_ck rest 0 bias

* input offset from the tia
* 100 ohm a side stands for the tia output stage
Vcommon middle 0 {common}
Voffset offset 0 dc 0 ac 1
Ep drivep middle offset 0 0.5
En driven middle offset 0 -0.5
Rinp drivep inp {rsource}
Rinn driven inn {rsource}

Vcal calsource 0 0
Rcal calsource cal_en 1k

Xla inp inn outp outn cal_en vbn_la vdd 0 la

* The slicer gates draw no dc current, so this dc bench leaves them out.

.options klu
.control
* midband gain for referring the output to the input
ac lin 1 1g 1g
let midband = abs(v(outp) - v(outn))
set gain = $&midband

* stage 1 transconductance at zero offset
op
let stage1_gm = @n.xla.nin1p[gm]
set stage1_gm = $&stage1_gm

* closed-loop dc sweep of the input offset
save all @n.xla.nsubp[ids] @n.xla.nsubn[ids]
dc Voffset -150m 150m 1m
let vos = v(offset)
let output = v(outp) - v(outn)
let lowpass = v(xla.lpp) - v(xla.lpn)
let residual = output / $gain
let n = length(vos)

* range, the largest correction of the subtractor in both directions, referred to the input
let correction = (@n.xla.nsubp[ids] - @n.xla.nsubn[ids]) / $stage1_gm
let positive = maximum(correction)
let negative = -minimum(correction)
let range = positive
if negative < positive
  let range = negative
end
let range_mv = range * 1e3
echo "oc_range_mv = $&range_mv"

* lowpass to input-referred offset, slope about zero offset
let center = (n - 1) / 2
let ratio = (vos[center + 5] - vos[center - 5]) / (lowpass[center + 5] - lowpass[center - 5])
echo "oc_ratio = $&ratio"
let residual_45 = residual[center + 45] * 1e3
echo "residual_45mv_mv = $&residual_45"

* dummy pair, 1 mV on one device with cal_en high
let supply = v(vdd)[0]
alter Vcal dc = supply
op
let before = v(outp) - v(outn)
set before = $&before
alter @n.xla.ndummyp[delvtrand] = 1m
op
let after = v(outp) - v(outn)
let dummy_gain = abs(after - $before) / 1m
let fins = @n.xla.ndummyp[nfin]
let pair_sigma = 15m * sqrt(2 / fins)
let dummy_sigma = dummy_gain * pair_sigma * 1e3
echo "dummy_gain = $&dummy_gain"
echo "dummy_sigma_mv = $&dummy_sigma"
.endc
.end
