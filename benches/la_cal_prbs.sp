limiting amplifier into four clocked slicers with PRBS7 at the input and cal_en asserted

.include $ROOT/benches/detector.inc
.include $ROOT/benches/prbs7_16g.inc

Vdd vdd 0 {vdd}

* bias
Iref 0 iref 20u
Rref iref 0 {1meg*res_scale}
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias
.include $ROOT/benches/bias_lines.inc

* detector, pads and tia
* The detector holds the pattern's mean until 1 ns, so the offset loop starts settled.
Xdetector pat inp inn detector
Xpads inp inn pads
Xtia inp inn tiap tian vbn_tia vdd 0 tia

* cal_en rises at 3 ns
Vcal calsource 0 pulse(0 {vdd} 3n 15p 15p 1 2)
Rcal calsource cal_en {1k*res_scale}

Xla tiap tian slp sln cal_en vbn_la vbs_la vdd 0 la

* slicers on bench clocks at the four half-rate phases
Vtrim trimsource 0 0
Rtrim trimsource trim {1k*res_scale}
Vck0 cck0 0 pulse(0 {vdd} 0p 15p 15p 47.5p 125p)
Vck1 cck1 0 pulse(0 {vdd} 31.25p 15p 15p 47.5p 125p)
Vck2 cck2 0 pulse(0 {vdd} 62.5p 15p 15p 47.5p 125p)
Vck3 cck3 0 pulse(0 {vdd} 93.75p 15p 15p 47.5p 125p)
Rck0 cck0 ck0 {100*res_scale}
Rck1 cck1 ck1 {100*res_scale}
Rck2 cck2 ck2 {100*res_scale}
Rck3 cck3 ck3 {100*res_scale}
Xs0 slp sln ck0 trim trim trim trim trim trim q0 qb0 vbs_la vdd 0 slicer
Xs1 slp sln ck1 trim trim trim trim trim trim q1 qb1 vbs_la vdd 0 slicer
Xs2 slp sln ck2 trim trim trim trim trim trim q2 qb2 vbs_la vdd 0 slicer
Xs3 slp sln ck3 trim trim trim trim trim trim q3 qb3 vbs_la vdd 0 slicer

* retiming latch input on each q
* The latch is a cell of the demultiplexer, which a deck cannot place alone, so an inverter of its size stands in.
Nload0 load0 q0 0 0 nmos_lvt nfin=1
Npload0 load0 q0 vdd vdd pmos_lvt nfin=1
Cw_q0 q0 0 {0.15f*cap_scale}
Nload1 load1 q1 0 0 nmos_lvt nfin=1
Npload1 load1 q1 vdd vdd pmos_lvt nfin=1
Cw_q1 q1 0 {0.15f*cap_scale}
Nload2 load2 q2 0 0 nmos_lvt nfin=1
Npload2 load2 q2 vdd vdd pmos_lvt nfin=1
Cw_q2 q2 0 {0.15f*cap_scale}
Nload3 load3 q3 0 0 nmos_lvt nfin=1
Npload3 load3 q3 vdd vdd pmos_lvt nfin=1
Cw_q3 q3 0 {0.15f*cap_scale}
Cw_slp slp 0 {0.15f*cap_scale}
Cw_sln sln 0 {0.15f*cap_scale}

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
tran 1p 12n 0 1p
let tlast = time[length(time) - 1]
echo "tlast_ns = $&tlast"
let output = v(slp) - v(sln)
let half = v(vdd)[0] / 2

* data at the slicers before cal_en
meas tran data_high max output from=1.5n to=3n
meas tran data_low min output from=1.5n to=3n
let data_pp = (data_high - data_low) * 1e3
echo "data_pp_mv = $&data_pp"

* whole pattern period from 1 ns after cal_en rose, kickback included
meas tran residual_high max output from=4n to=11.9375n
meas tran residual_low min output from=4n to=11.9375n
meas tran residual_average avg output from=4n to=11.9375n
let residual = max(abs(residual_high), abs(residual_low)) * 1e3
let residual_mean = residual_average * 1e3
echo "cal_prbs_residual_mv = $&residual"
echo "cal_prbs_mean_mv = $&residual_mean"

* the same at each slicer's clock crossing, 64 decisions a slicer
let sampled_worst = 0
let sampled_sum = 0
let samples = 0
let p = 0
while p < 4
  let first = -1
  meas tran first when v(ck$&p)=$&half rise=33
  let n = 0
  while n < 64
    let instant = first + n * 125p
    let sampled = 0
    meas tran sampled find output at=$&instant
    let sampled_sum = sampled_sum + sampled
    if abs(sampled) > sampled_worst
      let sampled_worst = abs(sampled)
    end
    let samples = samples + 1
    let n = n + 1
  end
  let p = p + 1
end
let sampled_worst_mv = sampled_worst * 1e3
let sampled_mean_mv = sampled_sum / samples * 1e3
echo "cal_prbs_samples = $&samples"
echo "cal_prbs_sampled_mv = $&sampled_worst_mv"
echo "cal_prbs_sampled_mean_mv = $&sampled_mean_mv"
.endc
.end
