four slicers and demultiplexers, walking one at 2 mV then 150 mV

.param common={vdd-0.1}
.param clock_delay=12p
.param start_slot=13
.csparam half={vdd/2}
.csparam start_slot={start_slot}

.subckt clock_driver in out vdd vss
Nfirst_n mid in vss vss nmos_lvt nfin=2
Nfirst_p mid in vdd vdd pmos_lvt nfin=2
Nsecond_n out mid vss vss nmos_lvt nfin=8
Nsecond_p out mid vdd vdd pmos_lvt nfin=8
.ends

* slot n of a stream decided at phase, counted from start_slot
.func slot(t, phase) {floor((t - phase + 62.5p)/125p) - start_slot}
.func word(m) {floor(m/4)}
* the one walks over q0..q3 of d0, d1, e0 and e1, one output a word
.func one(m, x) {(m >= 0) && (m < 128) && (word(m) - 16*floor(word(m)/16) == 4*x + m - 4*word(m))}
.func level(m) {2m + 148m*(m >= 64)}
.func walk(t, phase, x) {(2*one(slot(t, phase), x) - 1)*level(slot(t, phase))}

Vdd vdd 0 {vdd}
Vdivider vdd_divider 0 {vdd}
Vdemux vdd_demux 0 {vdd}

* bench clocks, 15 ps edges through 100 ohm and a cmos driver
* the clocks start high because the slicer finds no operating point while it precharges
Vclock_d source_d 0 pulse({vdd} 0 37.5p 15p 15p 47.5p 125p)
Vclock_e source_e 0 pulse({vdd} 0 68.75p 15p 15p 47.5p 125p)
Vclock_db source_db 0 pulse({vdd} 0 100p 15p 15p 47.5p 125p)
Vclock_eb source_eb 0 pulse({vdd} 0 131.25p 15p 15p 47.5p 125p)
Rclock_d source_d drive_d 100
Rclock_e source_e drive_e 100
Rclock_db source_db drive_db 100
Rclock_eb source_eb drive_eb 100
Xdrive_d drive_d clk_d vdd 0 clock_driver
Xdrive_e drive_e clk_e vdd 0 clock_driver
Xdrive_db drive_db clk_db vdd 0 clock_driver
Xdrive_eb drive_eb clk_eb vdd 0 clock_driver

* reset released at 1.05 ns, mid-way between clock rises
Vreset reset_source 0 pwl(0 0 1.04n 0 1.06n {vdd})
Rreset reset_source rstb 1k

* slicer inputs, one source a slicer, changing mid-way between its decisions
Bdiff_d0 diff_d0 0 v=walk(time, {107.5p + clock_delay}, 0)
Bdiff_d1 diff_d1 0 v=walk(time, {170p + clock_delay}, 1)
Bdiff_e0 diff_e0 0 v=walk(time, {138.75p + clock_delay}, 2)
Bdiff_e1 diff_e1 0 v=walk(time, {201.25p + clock_delay}, 3)
Bp_d0 inp_drive_d0 0 v={common} + v(diff_d0)/2
Bn_d0 inn_drive_d0 0 v={common} - v(diff_d0)/2
Bp_d1 inp_drive_d1 0 v={common} + v(diff_d1)/2
Bn_d1 inn_drive_d1 0 v={common} - v(diff_d1)/2
Bp_e0 inp_drive_e0 0 v={common} + v(diff_e0)/2
Bn_e0 inn_drive_e0 0 v={common} - v(diff_e0)/2
Bp_e1 inp_drive_e1 0 v={common} + v(diff_e1)/2
Bn_e1 inn_drive_e1 0 v={common} - v(diff_e1)/2
Rp_d0 inp_drive_d0 inp_d0 500
Rn_d0 inn_drive_d0 inn_d0 500
Rp_d1 inp_drive_d1 inp_d1 500
Rn_d1 inn_drive_d1 inn_d1 500
Rp_e0 inp_drive_e0 inp_e0 500
Rn_e0 inn_drive_e0 inn_e0 500
Rp_e1 inp_drive_e1 inp_e1 500
Rn_e1 inn_drive_e1 inn_e1 500
Cp_d0 inp_d0 0 10f
Cn_d0 inn_d0 0 10f
Cp_d1 inp_d1 0 10f
Cn_d1 inn_d1 0 10f
Cp_e0 inp_e0 0 10f
Cn_e0 inn_e0 0 10f
Cp_e1 inp_e1 0 10f
Cn_e1 inn_e1 0 10f

* trims at zero through 1 kohm
Rtrim5 trim5 0 1k
Rtrim4 trim4 0 1k
Rtrim3 trim3 0 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

* bias for the trim reference
Iref 0 iref 20u
Rref iref 0 {1meg*res_scale}
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias

Xsd0 inp_d0 inn_d0 clk_d trim5 trim4 trim3 trim2 trim1 trim0 sd0 sd0b vbs_la vdd 0 slicer
Xsd1 inp_d1 inn_d1 clk_db trim5 trim4 trim3 trim2 trim1 trim0 sd1 sd1b vbs_la vdd 0 slicer
Xse0 inp_e0 inn_e0 clk_e trim5 trim4 trim3 trim2 trim1 trim0 se0 se0b vbs_la vdd 0 slicer
Xse1 inp_e1 inn_e1 clk_eb trim5 trim4 trim3 trim2 trim1 trim0 se1 se1b vbs_la vdd 0 slicer

* divider and demultiplexers as in the lane
Xdivider clk_d clk_db rstb ck4 ck4b ck2 ck2b vdd_divider 0 divider
Xd0 sd0 clk_d clk_db ck4 ck2 d0q3 d0q2 d0q1 d0q0 vdd_demux 0 demux
Xd1 sd1 clk_db clk_db ck4 ck2 d1q3 d1q2 d1q1 d1q0 vdd_demux 0 demux
Xe0 se0 clk_d clk_db ck4 ck2 e0q3 e0q2 e0q1 e0q0 vdd_demux 0 demux
Xe1 se1 clk_db clk_db ck4 ck2 e1q3 e1q2 e1q1 e1q0 vdd_demux 0 demux

* logic inputs and route, estimate
Cd0q3 d0q3 0 1f
Cd0q2 d0q2 0 1f
Cd0q1 d0q1 0 1f
Cd0q0 d0q0 0 1f
Cd1q3 d1q3 0 1f
Cd1q2 d1q2 0 1f
Cd1q1 d1q1 0 1f
Cd1q0 d1q0 0 1f
Ce0q3 e0q3 0 1f
Ce0q2 e0q2 0 1f
Ce0q1 e0q1 0 1f
Ce0q0 e0q0 0 1f
Ce1q3 e1q3 0 1f
Ce1q2 e1q2 0 1f
Ce1q1 e1q1 0 1f
Ce1q0 e1q0 0 1f
* logic clock root and route, estimate
Clogic ck2 0 4f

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
tran 1p 18.5n
linearize v(clk_d) v(clk_db) v(ck2) v(sd0) v(sd1) v(se0) v(se1) v(xd0.retimed) v(xd1.retimed) v(xe0.retimed) v(xe1.retimed) v(d0q3) v(d0q2) v(d0q1) v(d0q0) v(d1q3) v(d1q2) v(d1q1) v(d1q0) v(e0q3) v(e0q2) v(e0q1) v(e0q0) v(e1q3) v(e1q2) v(e1q1) v(e1q0) v(character_clk) v(character_d_high) v(character_d_low) v(character_high) v(character_low)
let last = length(time) - 1
let step = time[1] - time[0]
let stop_ps = time[last]*1e12
echo "stop_ps = $&stop_ps"

* first clock edges after 50 ps
let edge_d_rise = 0
let edge_db_rise = 0
let edge_db_fall = 0
let edge_character_rise = 0
let edge_character_fall = 0
let i = 50
while i < 400
  if edge_d_rise = 0
    if v(clk_d)[i] > half
      if v(clk_d)[i-1] <= half
        let edge_d_rise = time[i-1] + (half - v(clk_d)[i-1])/(v(clk_d)[i] - v(clk_d)[i-1])*step
      end
    end
  end
  if edge_db_rise = 0
    if v(clk_db)[i] > half
      if v(clk_db)[i-1] <= half
        let edge_db_rise = time[i-1] + (half - v(clk_db)[i-1])/(v(clk_db)[i] - v(clk_db)[i-1])*step
      end
    end
  end
  if edge_db_fall = 0
    if v(clk_db)[i] < half
      if v(clk_db)[i-1] >= half
        let edge_db_fall = time[i-1] + (half - v(clk_db)[i-1])/(v(clk_db)[i] - v(clk_db)[i-1])*step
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
let launch_d0 = edge_d_rise
let launch_e0 = edge_d_rise
let launch_d1 = edge_db_rise
let launch_e1 = edge_db_rise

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
  let captures = 0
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
    let captures = captures + 1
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

* setup and hold slack of the retiming and alignment latches
* retiming samples on the rise of ck_launch (low latch) and alignment on the fall of clk_db (high latch)
let slack_min = 1
foreach x d0 d1 e0 e1
  let stage_index = 0
  foreach stage retime align
    if stage_index = 0
      let w = v(s$x)
      let first = launch_$x
      let need_setup = setup_low
      let need_hold = hold_low
    else
      let w = v(x{$x}.retimed)
      let first = edge_db_fall
      let need_setup = setup_high
      let need_hold = hold_high
    end
    let stage_index = stage_index + 1
    let setup_margin = 1
    let hold_margin = 1
    let changes = 0
    let i = 1300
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
        let next = first + 125p*ceil((change - first)/125p)
        let previous = next - 125p
        if next - change < setup_margin
          let setup_margin = next - change
        end
        if change - previous < hold_margin
          let hold_margin = change - previous
        end
        let changes = changes + 1
        let i = i + 8
      else
        let i = i + 4
      end
    end
    let setup_slack = (setup_margin - need_setup)*1e12
    let hold_slack = (hold_margin - need_hold)*1e12
    if changes = 0
      let setup_slack = -999
      let hold_slack = -999
    end
    echo "{$x}_{$stage}_changes = $&changes"
    echo "{$x}_{$stage}_setup_slack_ps = $&setup_slack"
    echo "{$x}_{$stage}_hold_slack_ps = $&hold_slack"
    if setup_slack < slack_min*1e12
      let slack_min = setup_slack*1e-12
    end
    if hold_slack < slack_min*1e12
      let slack_min = hold_slack*1e-12
    end
  end
end
let figure = slack_min*1e12
echo "first_rank_slack_min_ps = $&figure"

* walking one at the logic's capture on the rise of ck2
let ck2_rise = 0
let i = 1500
while i < 3000
  if ck2_rise = 0
    if v(ck2)[i] > half
      if v(ck2)[i-1] <= half
        let ck2_rise = time[i]
      end
    end
  end
  let i = i + 1
end
let errors = 0
let errors_small = 0
let errors_large = 0
let ones = 0
let words = 0
let capture = ck2_rise
while capture < time[last] - 10p
  * ck2 rises within one period of clk_d, and q_j then holds slot k - 8 + j
  let k = floor((capture - edge_d_rise)/125p)
  let at = floor((capture - time[0])/step)
  let x = 0
  foreach stream d0 d1 e0 e1
    let j = 0
    foreach output q0 q1 q2 q3
      let m = k - 8 + j - start_slot
      let expected = 0
      if m >= 0
        if m < 128
          let w = floor(m/4)
          if w - 16*floor(w/16) = 4*x + m - 4*w
            let expected = 1
          end
        end
      end
      let seen = v({$stream}{$output})[at] gt half
      if seen = 1
        let ones = ones + 1
      end
      if seen <> expected
        let errors = errors + 1
        if m < 64
          let errors_small = errors_small + 1
        else
          let errors_large = errors_large + 1
        end
      end
      let j = j + 1
    end
    let x = x + 1
  end
  let words = words + 1
  let capture = capture + 500p
end
echo "words_checked = $&words"
echo "walking_ones_seen = $&ones"
echo "walking_errors = $&errors"
echo "walking_errors_2mv = $&errors_small"
echo "walking_errors_150mv = $&errors_large"
.endc

.end
