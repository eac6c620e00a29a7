slicer clock to output and power at 8 GHz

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

* input, alternating sign, 2 mV for ten cycles then 150 mV
Vsign sign 0 pulse(1 -1 180p 15p 15p 110p {2*period})
Vamplitude amplitude 0 pwl(0 2m 1305p 2m 1320p 150m)
Bdiff diff 0 v=v(sign)*v(amplitude)
Bp inp_drive 0 v={common}+v(diff)/2
Bn inn_drive 0 v={common}-v(diff)/2

* limiting amplifier output and the other slicers
Rp inp_drive inp 500
Rn inn_drive inn 500
Cp inp 0 3f
Cn inn 0 3f

* trim at zero
Rt5 trim5 0 1k
Rt4 trim4 0 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

* bias for the trim reference, on the bench supply so that power_uw is the slicer's own
Iref 0 iref 20u
Rref iref 0 {1meg*res_scale}
Xbias iref vbn_tia vbn_la vbs_la vbs_pi bench 0 bias

X1 inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vbs_la vdd 0 slicer

* flip-flop input on each output
Nloadq loadq q 0 0 nmos_lvt nfin=2
Nploadq loadq q bench bench pmos_lvt nfin=2
Cq q 0 1f
Nloadqb loadqb qb 0 0 nmos_lvt nfin=2
Nploadqb loadqb qb bench bench pmos_lvt nfin=2
Cqb qb 0 1f

.options klu
.control
tran 0.5p 2600p
let half = v(vdd)[0]/2
let stop_time = time[length(time)-1]
echo "stop_ps = $&stop_time"

* clock to q, worst of rise and fall, five cycles each amplitude
let worst_small = 0
let worst_large = 0
let errors = 0
let edge = 4
while edge < 20
  let count = edge + 1
  let tclk = -1
  meas tran tclk when v(clk)=$&half rise=$&count
  let tq = -1
  meas tran tq when v(q)=$&half cross=1 from=$&tclk
  let expected = 1 - (edge % 2)
  let tcheck = tclk + 100p
  meas tran qlate find v(q) at=$&tcheck
  let level = 0
  if qlate > half
    let level = 1
  end
  if level ne expected
    let errors = errors + 1
  end
  let delay = tq - tclk
  if tq < tclk
    let errors = errors + 1
  end
  if edge < 10
    if delay > worst_small
      let worst_small = delay
    end
  end
  if edge > 13
    if delay > worst_large
      let worst_large = delay
    end
  end
  let edge = edge + 1
  if edge = 10
    let edge = 14
  end
end
let clk_to_q_2mv_ps = worst_small*1e12
let clk_to_q_150mv_ps = worst_large*1e12
echo "clk_to_q_2mv_ps = $&clk_to_q_2mv_ps"
echo "clk_to_q_150mv_ps = $&clk_to_q_150mv_ps"
echo "decision_errors = $&errors"

* supply power over eight cycles at 150 mV
meas tran supply avg i(Vdd) from=1350p to=2350p
let power_uw = -supply*v(vdd)[0]*1e6
echo "power_uw = $&power_uw"

* kickback seen at the inputs in the 2 mV cycles
let kick_diff = v(inp) - v(inn) - v(diff)
let kick_common = (v(inp) + v(inn))/2 - v(inp_drive) + v(diff)/2
meas tran kick_max max kick_diff from=350p to=1300p
meas tran kick_min min kick_diff from=350p to=1300p
meas tran common_max max kick_common from=350p to=1300p
meas tran common_min min kick_common from=350p to=1300p
let kickback_diff_mv = max(abs(kick_max), abs(kick_min))*1e3
let kickback_common_mv = max(abs(common_max), abs(common_min))*1e3
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "kickback_common_mv = $&kickback_common_mv"
.endc

.end
