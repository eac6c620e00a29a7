* slicer aperture on a loaded clock buffer at code 0
.include ../header.spice
.include ../cells.inc
.include values.inc
.include $ROOT/benches/blocks/levels.inc
.include $ROOT/benches/blocks/slicer.inc
.csparam half={vdd/2}
.csparam reference={aperture_reference}
.csparam previous_from={aperture_previous_from}
.csparam zero={threshold_zero}
.csparam span={2*aperture_step}

* The data interpolator's outputs at code 0 are replayed into a clock buffer that carries
* its clkload and the d0 and d1 slicers, so the edge has the slicers' own load. The slicer
* under test runs three cycles of alternating decisions before the test, the last one high,
* because its instant depends on the state it starts from (a lone slicer from its operating
* point samples 1.6 ps later at ss). Loads and drive are those of the direct sampling deck,
* with q read 85 ps after the clock.
.func window(centre) 'max(0, min(1, (time - centre)/10e-12 + 0.5))*max(0, min(1, (centre + 50e-12 - time)/10e-12 + 0.5))'
.func ramp(start) 'max(0, min(1, (time - start)/10e-12 + 0.5))'

Vdd vdd 0 {vdd}
* the trim reference's line
.include $ROOT/benches/blocks/bias.inc
.include replay_aperture.inc
.include $ROOT/benches/blocks/loaded_clock.inc
Vcentre centre 0 {threshold_zero}
Vwhen when 0 0
Vheld held 0 0
.include aperture_data.inc
Bp0 data_p0 0 v = {la_common} + v(data0)/2
Bn0 data_n0 0 v = {la_common} - v(data0)/2
Bp1 data_p1 0 v = {la_common} + v(data1)/2
Bn1 data_n1 0 v = {la_common} - v(data1)/2
Vtrim trim 0 0
Xslice0 data_p0 data_n0 clk_d trim trim trim trim trim trim q0 qb0 vbs_la vdd 0 sampler
Xslice1 data_p1 data_n1 clk_db trim trim trim trim trim trim q1 qb1 vbs_la vdd 0 sampler
Cq0 q0 0 1f
Cq1 q1 0 1f

.options klu
.control
* test edge of the fourth cycle at reference
let stop = reference + 85e-12
let loaded_from = reference - 40e-12
let reference_ps = reference*1e12
echo "reference_ps = $&reference_ps"
let runs = 0

* The slicer's threshold on this clock edge is not the trim deck's code-0 threshold, taken
* with a resistive drive on a replica clock (0.8 mV above it at tt, 1.1 mV below at ss), and
* a step centred on the trim deck's threshold read the instant 1.5 ps early at tt and
* 2.25 ps late at ss. The threshold is bisected first over two steps either side, with the
* test cycle's input held at the trial level from 40 ps before the reference edge, and the
* instant search's step then straddles it. The step is parked after the stop, because a
* step time of 1 s left the first operating point without convergence.
let never = stop + 100e-12
alter vwhen dc = $&never
alter vheld dc = 1
let level_low = zero - span
let level_high = zero + span
let trial = 0
while trial < 8
  let level = (level_low + level_high)/2
  alter vcentre dc = $&level
  tran 1p $&stop 0 1p
  let tlast = time[length(time) - 1]
  echo "reached = $&tlast $&stop"
  let dlast = v(q0)[length(time) - 1] - v(qb0)[length(time) - 1]
  set dvalue = "$&dlast"
  destroy all
  let dread = $dvalue
  if dread > 0
    let level_high = level
  else
    let level_low = level
  end
  let trial = trial + 1
  let runs = runs + 1
end
let threshold = (level_low + level_high)/2
let threshold_mv = threshold*1e3
echo "threshold_mv = $&threshold_mv"
let threshold_outside = 0
if (threshold - (zero - span)) < span/50
  let threshold_outside = 1
end
if ((zero + span) - threshold) < span/50
  let threshold_outside = 1
end
echo "threshold_outside = $&threshold_outside"

let low = reference - 3e-12
let high = reference + 13e-12
let early = low
let late = high
let passes = 0
let steps = 6
let searching = 1 - threshold_outside
alter vheld dc = 0
alter vcentre dc = $&threshold
while searching > 0
  let step = 0
  while step < steps
    let middle = (early + late)/2
    alter vwhen dc = $&middle
    tran 1p $&stop 0 1p
    let tlast = time[length(time) - 1]
    echo "reached = $&tlast $&stop"
    meas tran loaded_rise when v(clk_d)=$&half rise=1 from=$&loaded_from
    meas tran previous_rise when v(clk_d)=$&half rise=1 from=$&previous_from
    echo "loaded_rise = $&loaded_rise"
    echo "previous_rise = $&previous_rise"
    let dlast = v(q0)[length(time) - 1] - v(qb0)[length(time) - 1]
    set dvalue = "$&dlast"
    destroy all
    let dread = $dvalue
    if dread > 0
      let early = middle
    else
      let late = middle
    end
    let step = step + 1
    let runs = runs + 1
  end
  let passes = passes + 1
  let searching = 0

  * An instant that never left one end of its window (a slicer far slower or faster than
  * the design) is searched once more in the 32 ps beyond that end, in one step more. A
  * slicer that has not resolved the step by the read follows it towards the end of that
  * search.
  let below = 0
  let above = 0
  if early < low + 0.01e-12
    let below = 1
  end
  if late > high - 0.01e-12
    let above = 1
  end
  if passes < 2
    if below > 0
      let high = low
      let low = low - 32e-12
      let searching = 1
    end
    if above > 0
      let low = high
      let high = high + 32e-12
      let searching = 1
    end
    if searching > 0
      let early = low
      let late = high
      let steps = 7
    end
  end
end
echo "aperture_runs = $&runs"
let window_from_ps = low*1e12
let window_to_ps = high*1e12
echo "window_from_ps = $&window_from_ps"
echo "window_to_ps = $&window_to_ps"
echo "aperture_passes = $&passes"
let instant_ps = (early + late)/2*1e12
echo "instant_ps = $&instant_ps"
.endc
.end
