slicer threshold against trim code

.param period=125p
.param common={vdd-0.1}

Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* clock through a cmos buffer
Vclock clock_source 0 pulse(0 {vdd} 100p 15p 15p 47.5p {period})
Rclock clock_source clock_in 100
Nclock1 clock_mid clock_in 0 0 nmos_lvt nfin=2
Npclock1 clock_mid clock_in bench bench pmos_lvt nfin=3
Nclock2 clk clock_mid 0 0 nmos_lvt nfin=6
Npclock2 clk clock_mid bench bench pmos_lvt nfin=8

* trial input, with an optional first decision forced either way
Vtrial trial 0 dc 0
Vforce force 0 dc 0
Vwindow window 0 pwl(0 1 180p 1 195p 0)
Bp inp_drive 0 v={common}+(v(trial)+v(force)*v(window))/2
Bn inn_drive 0 v={common}-(v(trial)+v(force)*v(window))/2
Rp inp_drive inp 500
Rn inn_drive inn 500
Cp inp 0 3f
Cn inn 0 3f

* trim levels through 1 kOhm
Vt5 drive5 0 dc 0
Vt4 drive4 0 dc 0
Vt3 drive3 0 dc 0
Vt2 drive2 0 dc 0
Vt1 drive1 0 dc 0
Vt0 drive0 0 dc 0
Rt5 drive5 trim5 1k
Rt4 drive4 trim4 1k
Rt3 drive3 trim3 1k
Rt2 drive2 trim2 1k
Rt1 drive1 trim1 1k
Rt0 drive0 trim0 1k

* bias for the trim reference
Iref 0 iref 20u
Rref iref 0 {1meg*res_scale}
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias

X1 inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vbs_la vdd 0 slicer

Nloadq loadq q 0 0 nmos_lvt nfin=2
Nploadq loadq q bench bench pmos_lvt nfin=2
Cq q 0 1f
Nloadqb loadqb qb 0 0 nmos_lvt nfin=2
Nploadqb loadqb qb bench bench pmos_lvt nfin=2
Cqb qb 0 1f

* reltol 3e-4, because the operating point fails at ff on 89 of 195 trials at 1e-4 and on
* 2 at 2e-4
.option reltol=3e-4
.option klu

.control
* the second decision is read just before the third clock edge
setplot const
let high = 0
let half = 0
let low = 0
let top = 0
let middle = 0
let decision = 0
let step = 0
let code = 0
let magnitude = 0
let bit = 0
let threshold = 0
let codes = vector(13)
let thresholds = vector(13)
let index = 0
let forced = 0
let run_count = 0
let failed_runs = 0

let high = @vdd[dc]
let half = high/2

foreach signed 0 1 -1 2 -2 8 -8 15 -15 16 -16 31 -31 0 0
  let code = $signed
  if index > 12
    let forced = 0.1
    if index > 13
      let forced = -0.1
    end
  end
  alter vforce dc = $&forced

  * sign and magnitude bits
  let sign_level = 0
  if code < 0
    let sign_level = high
  end
  alter vt5 dc = $&sign_level
  let magnitude = abs(code)
  let k = 0
  while k < 5
    let bit = floor(magnitude/(2^k)) - 2*floor(magnitude/(2^(k+1)))
    let level = bit*high
    alter vt$&k dc = $&level
    let k = k + 1
  end

  * bisection on the differential input
  let low = -0.09
  let top = 0.09
  let step = 0
  while step < 13
    let middle = (low + top)/2
    alter vtrial dc = $&middle
    tran 0.2p 355p 0 0.2p
    let qread = -1
    meas tran qread find v(q) at=345p
    let stop_time = time[length(time)-1]
    let run_count = run_count + 1
    if stop_time < 354p
      let failed_runs = failed_runs + 1
    end
    if qread < -0.1
      let failed_runs = failed_runs + 1
    end
    if qread > half
      let top = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let threshold = (low + top)/2
  if index < 13
    let codes[index] = code
    let thresholds[index] = threshold
  end
  if index = 13
    let from_high = threshold
  end
  if index = 14
    let from_low = threshold
  end
  echo "code $&code threshold $&threshold"
  let index = index + 1
end

* figures
let zero = thresholds[0]
let offset_zero_mv = zero*1e3
let trim_range_pos_mv = (thresholds[11] - zero)*1e3
let trim_range_neg_mv = (thresholds[12] - zero)*1e3
let trim_range_mv = min(abs(trim_range_pos_mv), abs(trim_range_neg_mv))
let trim_step_mv = (thresholds[11] - thresholds[12])*1e3/62
let trim_step_one_mv = (thresholds[1] - thresholds[2])*1e3/2
let trim_carry_pos_mv = (thresholds[9] - thresholds[7])*1e3
let trim_carry_neg_mv = (thresholds[8] - thresholds[10])*1e3
let hysteresis_mv = (from_high - from_low)*1e3

* monotonic over the codes tried, in order of signed code
let order = vector(13)
let order[0] = 12
let order[1] = 10
let order[2] = 8
let order[3] = 6
let order[4] = 4
let order[5] = 2
let order[6] = 0
let order[7] = 1
let order[8] = 3
let order[9] = 5
let order[10] = 7
let order[11] = 9
let order[12] = 11
let trim_monotonic = 1
let j = 1
while j < 13
  let previous = order[j-1]
  let current = order[j]
  if thresholds[current] <= thresholds[previous]
    let trim_monotonic = 0
  end
  let j = j + 1
end

echo "offset_zero_mv = $&offset_zero_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_step_one_mv = $&trim_step_one_mv"
echo "trim_carry_pos_mv = $&trim_carry_pos_mv"
echo "trim_carry_neg_mv = $&trim_carry_neg_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "trim_range_pos_mv = $&trim_range_pos_mv"
echo "trim_range_neg_mv = $&trim_range_neg_mv"
echo "trim_monotonic = $&trim_monotonic"
echo "hysteresis_mv = $&hysteresis_mv"
echo "trim_runs = $&run_count"
echo "trim_failed_runs = $&failed_runs"
.endc

.end
