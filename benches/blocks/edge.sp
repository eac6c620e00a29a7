* edge slicer instant on a limited crossing, loaded clock buffer at code 0
.include ../header.spice
.include ../cells.inc
.include values.inc
.include $ROOT/benches/blocks/levels.inc
.include $ROOT/benches/blocks/slicer.inc
.csparam half={vdd/2}
.csparam edge_stop={edge_stop}
.csparam target_r={edge_target_r}
.csparam target_f={edge_target_f}
.csparam clock_from_r={edge_clock_from_r}
.csparam clock_from_f={edge_clock_from_f}
.csparam decided_at={edge_decided_at}

* The loaded buffer of the aperture deck clocks a slicer that the front end drives itself
* (detector, pads, tia and la with four slicers on its outputs) through a full rising
* crossing near clock cycle 2 and a falling one near cycle 4, each after a run of the other
* bit. The aperture comes from a data step of 5 mV, while the lane's edge slicers decide on
* limited crossings of 9 to 14 mV/ps, where the flip point lies about 2 ps from the small
* step's. The crossing's time at the slicer input comes from each transient, so the front
* end's delay needs no model. The mean of both crossings leaves out the slicer's offset.
.func ramp(start) 'max(0, min(1, (time - start)/10e-12 + 0.5))'

Vdd vdd 0 {vdd}
.include $ROOT/benches/blocks/bias.inc
.include replay_edge.inc
.include $ROOT/benches/blocks/loaded_clock.inc
Vrise rise 0 0
Vfall fall 0 0
Bpat pat 0 v = {pattern_mean}*(1 - ramp(15e-12)) + ramp(v(rise))*(1 - ramp(v(fall)))
.include $ROOT/benches/blocks/front_end.inc
Bdifference difference 0 v = v(slp) - v(sln)
Bdecided decided 0 v = v(q0) - v(qb0)
Vtrim trim 0 0
Vhold_clock hold_clock 0 0
Xslice0 slp sln clk_d trim trim trim trim trim trim q0 qb0 vbs_la vdd 0 sampler
Xslice1 slp sln clk_db trim trim trim trim trim trim q1 qb1 vbs_la vdd 0 sampler
Xslice2 slp sln hold_clock trim trim trim trim trim trim q2 qb2 vbs_la vdd 0 sampler
Xslice3 slp sln hold_clock trim trim trim trim trim trim q3 qb3 vbs_la vdd 0 sampler
Cq0 q0 0 1f
Cq1 q1 0 1f
Cq2 q2 0 1f
Cq3 q3 0 1f

.options klu
.control
* A first transient with the crossings 100 ps early gives the front end's delay. Figures
* cross destroy all as strings, because vectors of a transient's plot go with it.
let rise_at = target_r - 100e-12
let fall_at = target_f - 100e-12
alter vrise dc = $&rise_at
alter vfall dc = $&fall_at
tran 1p $&edge_stop 0 1p
let tlast = time[length(time) - 1]
echo "reached = $&tlast $&edge_stop"
meas tran probe_r when v(difference)=0 rise=1 from=$&rise_at
meas tran probe_f when v(difference)=0 fall=1 from=$&fall_at
meas tran clock_r when v(clk_d)=$&half rise=1 from=$&clock_from_r
meas tran clock_f when v(clk_d)=$&half rise=1 from=$&clock_from_f
set text_probe_r = "$&probe_r"
set text_probe_f = "$&probe_f"
set text_clock_r = "$&clock_r"
set text_clock_f = "$&clock_f"
destroy all
let clock_r = $text_clock_r
let clock_f = $text_clock_f
let delay_r = $text_probe_r - rise_at
let delay_f = $text_probe_f - fall_at
* The flip on a limited crossing lies 1.8 to 3.6 ps after the loaded clock's rise at ff,
* tt and ss, so the first window spans 0 to 5 ps after that rise, in 4 steps.
let early_r = clock_r - delay_r
let late_r = clock_r - delay_r + 5e-12
let early_f = clock_f - delay_f
let late_f = clock_f - delay_f + 5e-12

* A crossing whose flip lies outside its window (a front end far from the design) is
* searched again once, over the first window and 40 ps beyond on the side where it left,
* in 7 steps. The second search keeps the first window because a flip just past its end
* would otherwise sit on the second search's own end and be flagged there.
let low_r = early_r
let high_r = late_r
let low_f = early_f
let high_f = late_f
let sum_r = 0
let sum_f = 0
let runs = 1
let steps = 4
let passes = 0
let searching = 1
while searching > 0
  let step = 0
  while step < steps
    let rise_at = (early_r + late_r)/2
    let fall_at = (early_f + late_f)/2
    alter vrise dc = $&rise_at
    alter vfall dc = $&fall_at
    tran 1p $&edge_stop 0 1p
    let tlast = time[length(time) - 1]
    echo "reached = $&tlast $&edge_stop"
    meas tran cross_r when v(difference)=0 rise=1 from=$&early_r
    meas tran cross_f when v(difference)=0 fall=1 from=$&early_f
    meas tran decided_r find v(decided) at=$&decided_at
    let decided_f = v(decided)[length(time) - 1]
    set text_cross_r = "$&cross_r"
    set text_cross_f = "$&cross_f"
    set text_decided_r = "$&decided_r"
    set text_decided_f = "$&decided_f"
    destroy all
    let sum_r = sum_r + $text_cross_r - rise_at
    let sum_f = sum_f + $text_cross_f - fall_at
    let runs = runs + 1
    let rread = $text_decided_r
    let fread = $text_decided_f
    if rread > 0
      let early_r = rise_at
    else
      let late_r = rise_at
    end
    if fread > 0
      let late_f = fall_at
    else
      let early_f = fall_at
    end
    let step = step + 1
  end
  let passes = passes + 1
  let searching = 0

  * which side each search left by, read before either window moves
  let below_r = 0
  let above_r = 0
  let below_f = 0
  let above_f = 0
  if early_r < low_r + 0.01e-12
    let below_r = 1
  end
  if late_r > high_r - 0.01e-12
    let above_r = 1
  end
  if early_f < low_f + 0.01e-12
    let below_f = 1
  end
  if late_f > high_f - 0.01e-12
    let above_f = 1
  end
  let outside = below_r + above_r + below_f + above_f
  if below_r > 0
    let low_r = low_r - 40e-12
  end
  if above_r > 0
    let high_r = high_r + 40e-12
  end
  if below_f > 0
    let low_f = low_f - 40e-12
  end
  if above_f > 0
    let high_f = high_f + 40e-12
  end
  if outside > 0
    if passes < 2
      let early_r = low_r
      let late_r = high_r
      let early_f = low_f
      let late_f = high_f
      let steps = 7
      let searching = 1
    end
  end
end
let edge_rise_ps = ((early_r + late_r)/2 + sum_r/(runs - 1) - clock_r)*1e12
let edge_fall_ps = ((early_f + late_f)/2 + sum_f/(runs - 1) - clock_f)*1e12
let edge_delay_ps = sum_r/(runs - 1)*1e12
echo "edge_rise_ps = $&edge_rise_ps"
echo "edge_fall_ps = $&edge_fall_ps"
echo "edge_delay_ps = $&edge_delay_ps"
echo "edge_runs = $&runs"
echo "edge_outside = $&outside"
echo "edge_passes = $&passes"
.endc
.end
