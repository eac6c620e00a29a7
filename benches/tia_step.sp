tia step response to a fast current step straight into the pads

.include $ROOT/benches/detector.inc

Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias

* detector held at the prbs7 mean, so only its shunts and capacitance load the pads
Vpat pat 0 dc 0.503937
Xdetector pat inp inn detector
Xpads inp inn pads

* 20 uA with a 15 ps edge, drawn from the illuminated pad as light does
Istep inp 0 PWL(0 0 200p 0 215p 20u)

Xtia inp inn outp outn vbn_tia vdd 0 tia
Rcal cal_en_drive cal_en 1k
Vcal cal_en_drive 0 0
Xla outp outn la_outp la_outn cal_en vbn_la vbs_la vdd 0 la
.options klu

.control
tran 0.1p 2.2n 0 1p
let stop_ns = time[length(time)-1]*1e9
echo "stop_ns = $&stop_ns"
let output = (v(outp) - v(outn))*1e3
meas tran before avg output from=100p to=200p
meas tran settled avg output from=1.8n to=2.2n
let step_mv = settled - before
let rising = step_mv > 0
if rising
  meas tran extreme max output from=200p to=1.8n
else
  meas tran extreme min output from=200p to=1.8n
end
let overshoot_pct = (extreme - settled)/step_mv*100
let step_abs_mv = abs(step_mv)
echo "step_mv = $&step_abs_mv"
echo "overshoot_pct = $&overshoot_pct"

* The core gain rises over the detector's slow terms, so the step first settles on a plateau above
* its final value; the overshoot over that plateau is the ringing alone.
meas tran plateau avg output from=320p to=360p
let ringing_pct = (extreme - plateau)/(plateau - before)*100
echo "ringing_pct = $&ringing_pct"

* settling to 2% of the step
let band = abs(step_mv)*0.02
let error = abs(output - settled)
meas tran settle_time when error=band fall=last
let settle_ps = (settle_time - 215p)*1e12
echo "settle_ps = $&settle_ps"

* transimpedance from the pad alone, without the detector's double pole that hides its peak
alter istep pwl = [ 0 0 1n 0 ]
alter istep acmag = 1
ac dec 40 10meg 200g
let zt_db = db(v(outp) - v(outn))
let zt_rise_db = zt_db - zt_db[0]
meas ac zt_peak_db max zt_rise_db
meas ac zt_peak_hz max_at zt_rise_db
let zt_peak_ghz = zt_peak_hz/1e9
echo "zt_peak_ghz = $&zt_peak_ghz"
meas ac zt_8g_db find zt_rise_db at=8g
.endc

.end
