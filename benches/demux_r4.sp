demultiplexer split timing, and ck2 fall to output delay and transition at the logic's pins

.param resolve=35p
.csparam half={vdd/2}
.csparam supply={vdd}

.subckt clock_driver in out vdd vss
Nfirst_n mid in vss vss nmos_lvt nfin=2
Nfirst_p mid in vdd vdd pmos_lvt nfin=2
Nsecond_n out mid vss vss nmos_lvt nfin=8
Nsecond_p out mid vdd vdd pmos_lvt nfin=8
.ends

.subckt data_driver in out vdd vss
Ndrive_n out in vss vss nmos_lvt nfin=2
Ndrive_p out in vdd vdd pmos_lvt nfin=2
.ends

* irregular bits, one a slot, changing a resolve time after the decision
.func slot(t, phase) {floor((t - phase - resolve)/125p)}
.func bit(n, x) {floor(2*(0.6180339*n + 0.27*x - floor(0.6180339*n + 0.27*x)))}

Vdd vdd 0 {vdd}
Vdivider vdd_divider 0 {vdd}
Vdemux vdd_demux 0 {vdd}

* bench clocks, 15 ps edges through 100 ohm and a cmos driver
Vclock_d source_d 0 pulse({vdd} 0 37.5p 15p 15p 47.5p 125p)
Vclock_db source_db 0 pulse({vdd} 0 100p 15p 15p 47.5p 125p)
Rclock_d source_d drive_d 100
Rclock_db source_db drive_db 100
Xdrive_d drive_d clk_d vdd 0 clock_driver
Xdrive_db drive_db clk_db vdd 0 clock_driver
* the edge clocks only time the data sources here
Vclock_e clk_e 0 pulse({vdd} 0 68.75p 15p 15p 47.5p 125p)
Vclock_eb clk_eb 0 pulse({vdd} 0 131.25p 15p 15p 47.5p 125p)

* reset released at 1.05 ns, mid-way between clock rises
Vreset reset_source 0 pwl(0 0 1.04n 0 1.06n {vdd})
Rreset reset_source rstb 1k

* slicer outputs
Bdata_d0 data_d0 0 v={vdd}*bit(slot(time, {107.5p+12p}), 0)
Bdata_d1 data_d1 0 v={vdd}*bit(slot(time, {170p+12p}), 1)
Bdata_e0 data_e0 0 v={vdd}*bit(slot(time, {138.75p+12p}), 2)
Bdata_e1 data_e1 0 v={vdd}*bit(slot(time, {201.25p+12p}), 3)
Rdata_d0 data_d0 drive_data_d0 100
Rdata_d1 data_d1 drive_data_d1 100
Rdata_e0 data_e0 drive_data_e0 100
Rdata_e1 data_e1 drive_data_e1 100
Cdata_d0 drive_data_d0 0 20f
Cdata_d1 drive_data_d1 0 20f
Cdata_e0 drive_data_e0 0 20f
Cdata_e1 drive_data_e1 0 20f
Xdata_d0 drive_data_d0 sd0 vdd 0 data_driver
Xdata_d1 drive_data_d1 sd1 vdd 0 data_driver
Xdata_e0 drive_data_e0 se0 vdd 0 data_driver
Xdata_e1 drive_data_e1 se1 vdd 0 data_driver

* divider and demultiplexers as in the lane
Xdivider clk_d clk_db rstb ck4 ck4b div_ck2 div_ck2b vdd_divider 0 divider
Xd0 sd0 clk_d clk_db ck4 div_ck2 dd0_q3 dd0_q2 dd0_q1 dd0_q0 vdd_demux 0 demux
Xd1 sd1 clk_db clk_db ck4 div_ck2 dd1_q3 dd1_q2 dd1_q1 dd1_q0 vdd_demux 0 demux
Xe0 se0 clk_d clk_db ck4 div_ck2 de0_q3 de0_q2 de0_q1 de0_q0 vdd_demux 0 demux
Xe1 se1 clk_db clk_db ck4 div_ck2 de1_q3 de1_q2 de1_q1 de1_q0 vdd_demux 0 demux

* routes to the logic's pins, as in the lane top
Xr_ck2 div_ck2 ck2 0 route path=4
Xr_ck2b div_ck2b ck2b 0 route path=4
Xr_d0q3 dd0_q3 d0q3 0 route path=4
Xr_d0q2 dd0_q2 d0q2 0 route path=4
Xr_d0q1 dd0_q1 d0q1 0 route path=4
Xr_d0q0 dd0_q0 d0q0 0 route path=4
Xr_d1q3 dd1_q3 d1q3 0 route path=4
Xr_d1q2 dd1_q2 d1q2 0 route path=4
Xr_d1q1 dd1_q1 d1q1 0 route path=4
Xr_d1q0 dd1_q0 d1q0 0 route path=4
Xr_e0q3 de0_q3 e0q3 0 route path=4
Xr_e0q2 de0_q2 e0q2 0 route path=4
Xr_e0q1 de0_q1 e0q1 0 route path=4
Xr_e0q0 de0_q0 e0q0 0 route path=4
Xr_e1q3 de1_q3 e1q3 0 route path=4
Xr_e1q2 de1_q2 e1q2 0 route path=4
Xr_e1q1 de1_q1 e1q1 0 route path=4
Xr_e1q0 de1_q0 e1q0 0 route path=4
Cw_div_ck2 div_ck2 0 {0.15f*cap_scale}
Cw_div_ck2b div_ck2b 0 {0.15f*cap_scale}
Cw_dd0_q3 dd0_q3 0 {0.15f*cap_scale}
Cw_dd0_q2 dd0_q2 0 {0.15f*cap_scale}
Cw_dd0_q1 dd0_q1 0 {0.15f*cap_scale}
Cw_dd0_q0 dd0_q0 0 {0.15f*cap_scale}
Cw_dd1_q3 dd1_q3 0 {0.15f*cap_scale}
Cw_dd1_q2 dd1_q2 0 {0.15f*cap_scale}
Cw_dd1_q1 dd1_q1 0 {0.15f*cap_scale}
Cw_dd1_q0 dd1_q0 0 {0.15f*cap_scale}
Cw_de0_q3 de0_q3 0 {0.15f*cap_scale}
Cw_de0_q2 de0_q2 0 {0.15f*cap_scale}
Cw_de0_q1 de0_q1 0 {0.15f*cap_scale}
Cw_de0_q0 de0_q0 0 {0.15f*cap_scale}
Cw_de1_q3 de1_q3 0 {0.15f*cap_scale}
Cw_de1_q2 de1_q2 0 {0.15f*cap_scale}
Cw_de1_q1 de1_q1 0 {0.15f*cap_scale}
Cw_de1_q0 de1_q0 0 {0.15f*cap_scale}

* logic pins
* Each data input meets the BUFx2_ASAP7_75t_R that the flow puts on the port and
* ck2 the INVx4_ASAP7_75t_R at its root, as transistors with the kit cells' fins.
.subckt logic_data_pin a vdd vss
Nfirst_n mid a vss vss nmos_rvt nfin=2
Nfirst_p mid a vdd vdd pmos_rvt nfin=2
Nsecond_n y mid vss vss nmos_rvt nfin=6
Nsecond_p y mid vdd vdd pmos_rvt nfin=6
Cw_a a vss {0.15f*cap_scale}
Cw_mid mid vss {0.15f*cap_scale}
.ends
.subckt logic_clock_pin a vdd vss
Ninvert_n y a vss vss nmos_rvt nfin=12
Ninvert_p y a vdd vdd pmos_rvt nfin=12
Cw_a a vss {0.15f*cap_scale}
Cw_y y vss {0.15f*cap_scale}
.ends
Xpin_d0q3 d0q3 vdd 0 logic_data_pin
Xpin_d0q2 d0q2 vdd 0 logic_data_pin
Xpin_d0q1 d0q1 vdd 0 logic_data_pin
Xpin_d0q0 d0q0 vdd 0 logic_data_pin
Xpin_d1q3 d1q3 vdd 0 logic_data_pin
Xpin_d1q2 d1q2 vdd 0 logic_data_pin
Xpin_d1q1 d1q1 vdd 0 logic_data_pin
Xpin_d1q0 d1q0 vdd 0 logic_data_pin
Xpin_e0q3 e0q3 vdd 0 logic_data_pin
Xpin_e0q2 e0q2 vdd 0 logic_data_pin
Xpin_e0q1 e0q1 vdd 0 logic_data_pin
Xpin_e0q0 e0q0 vdd 0 logic_data_pin
Xpin_e1q3 e1q3 vdd 0 logic_data_pin
Xpin_e1q2 e1q2 vdd 0 logic_data_pin
Xpin_e1q1 e1q1 vdd 0 logic_data_pin
Xpin_e1q0 e1q0 vdd 0 logic_data_pin
Xpin_ck2 ck2 vdd 0 logic_clock_pin
* ck2b has no logic pin, and ends on its route as in the lane deck
Cpin_ck2b ck2b 0 {1f*cap_scale}

* latch timing, the data edge walks 1 ps a cycle against the clock
Vcharacter_clock character_source 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
Rcharacter_clock character_source character_drive 100
Xcharacter_drive character_drive character_clk vdd 0 clock_driver
Ncharacter_inverse_n character_clkb character_clk 0 0 nmos_lvt nfin=2
Ncharacter_inverse_p character_clkb character_clk vdd vdd pmos_lvt nfin=2
* high latch closes on the clock fall, low latch on its rise
Vcharacter_data_high character_source_high 0 pulse(0 {vdd} 237.5p 10p 10p 116p 252p)
Vcharacter_data_low character_source_low 0 pulse(0 {vdd} 300p 10p 10p 116p 252p)
Rcharacter_data_high character_source_high character_drive_high 100
Rcharacter_data_low character_source_low character_drive_low 100
Ncharacter_high_n character_d_high character_drive_high 0 0 nmos_lvt nfin=1
Ncharacter_high_p character_d_high character_drive_high vdd vdd pmos_lvt nfin=1
Ncharacter_low_n character_d_low character_drive_low 0 0 nmos_lvt nfin=1
Ncharacter_low_p character_d_low character_drive_low vdd vdd pmos_lvt nfin=1
Xcharacter_high character_d_high character_clk character_clkb character_high vdd 0 demux_latch
Xcharacter_low character_d_low character_clkb character_clk character_low vdd 0 demux_latch
Xcharacter_high_load character_high character_clkb character_clk character_high_next vdd 0 demux_latch
Xcharacter_low_load character_low character_clk character_clkb character_low_next vdd 0 demux_latch

.options klu
.control
tran 1p 10n
meas tran divider_current avg i(Vdivider) from=3n to=10n
meas tran demux_current avg i(Vdemux) from=3n to=10n
* power, divider and four demultiplexers
let divider_power = -divider_current*supply*1e3
let demux_power = -demux_current*supply*1e3
let total_power = divider_power + demux_power
echo "divider_power_mw = $&divider_power"
echo "demux_power_mw = $&demux_power"
echo "divider_demux_power_mw = $&total_power"

linearize v(ck4) v(div_ck2) v(ck2) v(xd0.aligned) v(xd1.aligned) v(xe0.aligned) v(xe1.aligned) v(xd0.fall4_early) v(xd1.fall4_early) v(xe0.fall4_early) v(xe1.fall4_early) v(xd0.rise4) v(xd1.rise4) v(xe0.rise4) v(xe1.rise4) v(xd0.fall4) v(xd1.fall4) v(xe0.fall4) v(xe1.fall4) v(xd0.first_held) v(xd1.first_held) v(xe0.first_held) v(xe1.first_held) v(xd0.second_held) v(xd1.second_held) v(xe0.second_held) v(xe1.second_held) v(d0q3) v(d0q2) v(d0q1) v(d0q0) v(d1q3) v(d1q2) v(d1q1) v(d1q0) v(e0q3) v(e0q2) v(e0q1) v(e0q0) v(e1q3) v(e1q2) v(e1q1) v(e1q0) v(character_clk) v(character_d_high) v(character_d_low) v(character_high) v(character_low)
let last = length(time) - 1
let step = time[1] - time[0]
let stop_ps = time[last]*1e12
echo "stop_ps = $&stop_ps"

* first edges after reset
let edge_ck4_rise = 0
let edge_ck4_fall = 0
let edge_ck2_rise = 0
let edge_ck2_fall = 0
let edge_pin_fall = 0
let edge_character_rise = 0
let edge_character_fall = 0
let i = 2000
while i < 3000
  if edge_ck4_rise = 0
    if v(ck4)[i] > half
      if v(ck4)[i-1] <= half
        let edge_ck4_rise = time[i-1] + (half - v(ck4)[i-1])/(v(ck4)[i] - v(ck4)[i-1])*step
      end
    end
  end
  if edge_ck4_fall = 0
    if v(ck4)[i] < half
      if v(ck4)[i-1] >= half
        let edge_ck4_fall = time[i-1] + (half - v(ck4)[i-1])/(v(ck4)[i] - v(ck4)[i-1])*step
      end
    end
  end
  if edge_ck2_rise = 0
    if v(div_ck2)[i] > half
      if v(div_ck2)[i-1] <= half
        let edge_ck2_rise = time[i-1] + (half - v(div_ck2)[i-1])/(v(div_ck2)[i] - v(div_ck2)[i-1])*step
      end
    end
  end
  if edge_ck2_fall = 0
    if v(div_ck2)[i] < half
      if v(div_ck2)[i-1] >= half
        let edge_ck2_fall = time[i-1] + (half - v(div_ck2)[i-1])/(v(div_ck2)[i] - v(div_ck2)[i-1])*step
      end
    end
  end
  if edge_pin_fall = 0
    if v(ck2)[i] < half
      if v(ck2)[i-1] >= half
        let edge_pin_fall = time[i-1] + (half - v(ck2)[i-1])/(v(ck2)[i] - v(ck2)[i-1])*step
      end
    end
  end
  if edge_character_rise = 0
    if v(character_clk)[i] > half
      if v(character_clk)[i-1] <= half
        let edge_character_rise = time[i-1] + (half - v(character_clk)[i-1])/(v(character_clk)[i] - v(character_clk)[i-1])*step
      end
    end
  end
  if edge_character_fall = 0
    if v(character_clk)[i] < half
      if v(character_clk)[i-1] >= half
        let edge_character_fall = time[i-1] + (half - v(character_clk)[i-1])/(v(character_clk)[i] - v(character_clk)[i-1])*step
      end
    end
  end
  let i = i + 1
end

* latch setup and hold from the walking data edge
* a capture is wrong when the level stored 30 ps after the clock edge differs from the data at the edge
let kind_index = 0
foreach kind high low
  if kind_index = 0
    let close = edge_character_fall
  else
    let close = edge_character_rise
  end
  let kind_index = kind_index + 1
  let latest_fail = -1
  let earliest_fail = 1
  while close < time[last] - 40p
    let at = floor((close - time[0])/step)
    let data_before = v(character_d_$kind)[at]
    let data_after = v(character_d_$kind)[at+1]
    let data_close = data_before + (data_after - data_before)*((close - time[at])/step)
    let later = at + floor(30p/step)
    let stored = v(character_$kind)[later]
    let expected = data_close gt half
    let wrong = 0
    if expected = 1
      if stored < 0.8*half*2
        let wrong = 1
      end
    else
      if stored > 0.2*half*2
        let wrong = 1
      end
    end
    if wrong = 1
      * offset of the nearest data edge from the clock edge, positive when the data leads
      let j = at - 62
      let found = 0
      let offset = 0
      while j < at + 62
        if found = 0
          if (v(character_d_$kind)[j] - half)*(v(character_d_$kind)[j+1] - half) <= 0
            let edge = time[j] + (half - v(character_d_$kind)[j])/(v(character_d_$kind)[j+1] - v(character_d_$kind)[j])*step
            let offset = close - edge
            let found = 1
          end
        end
        let j = j + 1
      end
      if offset > latest_fail
        let latest_fail = offset
      end
      if offset < earliest_fail
        let earliest_fail = offset
      end
    end
    let close = close + 125p
  end
  * the data must lead the clock edge by more than the latest failing offset and hold past the earliest
  let setup_$kind = latest_fail
  let hold_$kind = -earliest_fail
  if latest_fail = -1
    let setup_$kind = 1
    let hold_$kind = 1
  end
  let figure = setup_$kind*1e12
  echo "latch_{$kind}_setup_ps = $&figure"
  let figure = hold_$kind*1e12
  echo "latch_{$kind}_hold_ps = $&figure"
end

* setup and hold slack of the split latches, worst of the four instances
let slack_min = 1
let latch_index = 0
foreach latch rise4 fall4 fall4_align first second third fourth first_out second_out
  let setup_worst = 1
  let hold_worst = 1
  let changes = 0
  foreach x d0 d1 e0 e1
    if latch_index = 0
      let w = v(x{$x}.aligned)
      let first = edge_ck4_rise
      let period = 250p
      let closes_on_rise = 1
    end
    if latch_index = 1
      let w = v(x{$x}.aligned)
      let first = edge_ck4_fall
      let period = 250p
      let closes_on_rise = 0
    end
    if latch_index = 2
      let w = v(x{$x}.fall4_early)
      let first = edge_ck4_fall
      let period = 250p
      let closes_on_rise = 0
    end
    if latch_index = 3
      let w = v(x{$x}.fall4)
      let first = edge_ck2_rise
      let period = 500p
      let closes_on_rise = 1
    end
    if latch_index = 4
      let w = v(x{$x}.rise4)
      let first = edge_ck2_rise
      let period = 500p
      let closes_on_rise = 1
    end
    if latch_index = 5
      let w = v(x{$x}.fall4)
      let first = edge_ck2_fall
      let period = 500p
      let closes_on_rise = 0
    end
    if latch_index = 6
      let w = v(x{$x}.rise4)
      let first = edge_ck2_fall
      let period = 500p
      let closes_on_rise = 0
    end
    if latch_index = 7
      let w = v(x{$x}.first_held)
      let first = edge_ck2_rise
      let period = 500p
      let closes_on_rise = 1
    end
    if latch_index = 8
      let w = v(x{$x}.second_held)
      let first = edge_ck2_rise
      let period = 500p
      let closes_on_rise = 1
    end
    let need_setup = setup_high
    let need_hold = hold_high
    if closes_on_rise = 1
      let need_setup = setup_low
      let need_hold = hold_low
    end
    let i = floor((first + period - time[0])/step)
    while i < last - 4
      if (w[i] - half)*(w[i+4] - half) <= 0
        let j = i
        while j < i + 4
          if (w[j] - half)*(w[j+1] - half) <= 0
            if w[j+1] <> w[j]
              let change = time[j] + (half - w[j])/(w[j+1] - w[j])*step
            end
          end
          let j = j + 1
        end
        let next = first + period*ceil((change - first)/period)
        let previous = next - period
        if next - change - need_setup < setup_worst
          let setup_worst = next - change - need_setup
        end
        if change - previous - need_hold < hold_worst
          let hold_worst = change - previous - need_hold
        end
        let changes = changes + 1
        let i = i + 8
      else
        let i = i + 4
      end
    end
  end
  let latch_index = latch_index + 1
  let setup_slack = setup_worst*1e12
  let hold_slack = hold_worst*1e12
  if changes = 0
    let setup_slack = -999
    let hold_slack = -999
  end
  echo "split_{$latch}_changes = $&changes"
  echo "split_{$latch}_setup_slack_ps = $&setup_slack"
  echo "split_{$latch}_hold_slack_ps = $&hold_slack"
  if setup_slack < slack_min*1e12
    let slack_min = setup_slack*1e-12
  end
  if hold_slack < slack_min*1e12
    let slack_min = hold_slack*1e-12
  end
end
let figure = slack_min*1e12
echo "split_slack_min_ps = $&figure"

* ck2 fall to output change at the logic's pins, both read at the pins, all sixteen outputs
* The transition runs from 10% to 90% of the supply, as the kit's Liberty reads it.
let low = 0.1*supply
let high = 0.9*supply
let delay_max = 0
let delay_min = 1
let rise_max = 0
let rise_min = 1
let fall_max = 0
let fall_min = 1
let changes = 0
let rises = 0
let falls = 0
foreach output d0q0 d0q1 d0q2 d0q3 d1q0 d1q1 d1q2 d1q3 e0q0 e0q1 e0q2 e0q3 e1q0 e1q1 e1q2 e1q3
  let w = v($output)
  let i = floor((edge_pin_fall + 500p - time[0])/step)
  while i < last - 4
    if (w[i] - half)*(w[i+4] - half) <= 0
      let j = i
      while j < i + 4
        if (w[j] - half)*(w[j+1] - half) <= 0
          if w[j+1] <> w[j]
            let change = time[j] + (half - w[j])/(w[j+1] - w[j])*step
            let at = j
          end
        end
        let j = j + 1
      end
      let launch = edge_pin_fall + 500p*floor((change - edge_pin_fall)/500p)
      let delay = change - launch
      if delay > delay_max
        let delay_max = delay
      end
      if delay < delay_min
        let delay_min = delay
      end
      let changes = changes + 1

      * 10% and 90% crossings on either side of the change, within 400 ps
      let rising = w[at+1] gt w[at]
      if rising
        let before_level = low
        let after_level = high
      else
        let before_level = high
        let after_level = low
      end
      let k = at
      let stop = at - 400
      while (w[k] - before_level)*(w[at] - before_level) > 0
        if k <= stop
          break
        end
        let k = k - 1
      end
      let start_time = time[k] + (before_level - w[k])/(w[k+1] - w[k])*step
      let found_before = k gt stop
      let m = at + 1
      let stop = at + 400
      if stop > last
        let stop = last
      end
      while (w[m] - after_level)*(w[at+1] - after_level) > 0
        if m >= stop
          break
        end
        let m = m + 1
      end
      let end_time = time[m-1] + (after_level - w[m-1])/(w[m] - w[m-1])*step
      let found_after = m lt stop
      if found_before*found_after
        let transition = end_time - start_time
        if rising
          let rises = rises + 1
          if transition > rise_max
            let rise_max = transition
          end
          if transition < rise_min
            let rise_min = transition
          end
        else
          let falls = falls + 1
          if transition > fall_max
            let fall_max = transition
          end
          if transition < fall_min
            let fall_min = transition
          end
        end
      end
      let i = i + 8
    else
      let i = i + 4
    end
  end
end
let figure = delay_max*1e12
echo "ck2_fall_to_q_max_ps = $&figure"
let figure = delay_min*1e12
echo "ck2_fall_to_q_min_ps = $&figure"
echo "output_changes = $&changes"
let figure = 250 - delay_max*1e12
echo "ck2_rise_capture_margin_ps = $&figure"
* an edge without both crossings in the window is left out, so the counts are printed
echo "output_rises = $&rises"
echo "output_falls = $&falls"
let figure = rise_max*1e12
echo "output_rise_max_ps = $&figure"
let figure = rise_min*1e12
echo "output_rise_min_ps = $&figure"
let figure = fall_max*1e12
echo "output_fall_max_ps = $&figure"
let figure = fall_min*1e12
echo "output_fall_min_ps = $&figure"
.endc

.end
