* slicer threshold against trim code on the clk_d replica at code 0
.include ../header.spice
.include ../cells.inc
.include values.inc
.include $ROOT/benches/blocks/slicer.inc
.csparam supply={vdd}
.csparam trim_stop={trim_stop}

Vdd vdd 0 {vdd}
* the trim reference's line
.include $ROOT/benches/blocks/bias.inc
.include replica.inc

* trial difference through the la load resistance
Vtrial trial 0 0
Bp drive_p 0 v = {la_common} + v(trial)/2
Bn drive_n 0 v = {la_common} - v(trial)/2
Rp drive_p inp {680*res_scale}
Rn drive_n inn {680*res_scale}
Cw_inp inp 0 {0.15f*cap_scale}
Cw_inn inn 0 {0.15f*cap_scale}

* trim code through 1 kOhm
Vt5 drive5 0 0
Rt5 drive5 trim5 1k
Vt4 drive4 0 0
Rt4 drive4 trim4 1k
Vt3 drive3 0 0
Rt3 drive3 trim3 1k
Vt2 drive2 0 0
Rt2 drive2 trim2 1k
Vt1 drive1 0 0
Rt1 drive1 trim1 1k
Vt0 drive0 0 0
Rt0 drive0 trim0 1k

* q into the retiming latch
X1 inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vbs_la vdd 0 sampler
Vlatch_open latch_open 0 0
Xlatch q latch_open vdd latched vdd 0 demux_latch
Cw_q q 0 {0.15f*cap_scale}
Cw_qb qb 0 {0.15f*cap_scale}

.options klu
.control
* Each trial stops 60 ps after the clock edge on the sign of the latch, which has resolved
* by then at every corner (clock to q is 46 ps at ss for 2 mV). Each window is predicted
* from the slope so far. The slicer's hysteresis at ss (about 1.7 mV) can put code 1 below
* code 0 and throw the next prediction off, so a threshold at the edge of its window is
* searched again about that edge in a window four times wider, up to four searches, and
* only then reported at the edge.
let zero = 0
let slope_up = 1.3e-3
let slope_down = 1.3e-3
foreach signed 0 1 -1 2 -2 4 -4 8 -8 16 -16 31 -31 21 -11
  let code = $signed
  let sign_level = 0
  if code < 0
    let sign_level = supply
  end
  alter vt5 dc = $&sign_level
  let magnitude = abs(code)
  let k = 0
  while k < 5
    let bit = floor(magnitude/(2^k)) - 2*floor(magnitude/(2^(k+1)))
    let level = bit*supply
    alter vt$&k dc = $&level
    let k = k + 1
  end
  let center = zero + slope_up*code
  if code < 0
    let center = zero + slope_down*code
  end
  let width = 2e-3 + 0.3*abs(center - zero)
  if code = 0
    let width = 4e-3
  end
  let edge = 0
  let searches = 0
  let searching = 1
  while searching > 0
    let low = center - width
    let top = center + width
    let step = 0
    while step < 8
      let middle = (low + top)/2
      alter vtrial dc = $&middle
      tran 1p $&trim_stop 0 1p
      let tlast = time[length(time) - 1]
      echo "reached = $&tlast $&trim_stop"
      let dlast = v(x1.xcell.out)[length(time) - 1] - v(x1.xcell.outb)[length(time) - 1]
      set dvalue = "$&dlast"
      destroy all
      let dread = $dvalue
      if dread > 0
        let top = middle
      else
        let low = middle
      end
      let step = step + 1
    end
    let threshold = (low + top)/2
    let searches = searches + 1
    let searching = 0
    let outside = 0
    if (threshold - (center - width)) < width/50
      let outside = 1
    end
    if ((center + width) - threshold) < width/50
      let outside = 1
    end
    if outside > 0
      if searches < 4
        let center = threshold
        let width = 4*width
        let searching = 1
      else
        let edge = 1
      end
    end
  end
  echo "searches = $&searches"
  if code = 0
    let zero = threshold
  end
  if code > 0
    let slope_up = (threshold - zero)/code
  end
  if code < 0
    let slope_down = (threshold - zero)/code
  end
  let threshold_mv = threshold*1e3
  echo "threshold $&code = $&threshold_mv $&edge"
end
.endc
.end
