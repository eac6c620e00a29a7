# Block decks at the current corner, written as the lane model's parameter folder.
# Sourced after benches/common.sh and enter_run_folder.

blocks_step_delta=0.1
blocks_t_step=100e-12
blocks_aperture_step=5e-3
blocks_pattern_mean=0.503937

# deck title, corner header and cells
block_header() {
  echo "* $1 at $SIGNOFF_CORNER"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $blocks_run/cells.inc"
}

# ngspice with its exit status, the stop time of every transient and the CPU tally;
# each transient of a deck echoes "reached = TLAST STOP"
# expected transients: a count, or KEY N for N transients per "KEY = n" line of the log
block_run() {
  local deck=$1 expected=$2 log=${1%.sp}.log used
  /usr/bin/time -o "$log.cpu" -f "%U %S" ngspice -b "$deck" > "$log" 2>&1 \
    || { tail -20 "$log" >&2; echo "ngspice failed on $deck" >&2; exit 1; }
  if [ $# -eq 3 ]; then
    expected=$(awk -v k="$2" -v each="$3" '$1 == k && $2 == "=" { n += $3 * each } END { print n + 0 }' "$log")
  fi
  used=$(awk 'NF == 2 { printf "%.1f", $1 + $2 }' "$log.cpu")
  blocks_cpu=$(awk -v a="$blocks_cpu" -v b="$used" 'BEGIN { printf "%.1f", a + b }')
  echo "$deck: $used s" >&2
  awk -v want="$expected" '
    $1 == "reached" { n++; if (!($3 >= $4 * 0.9999)) short++ }
    END { exit !(n == want && !short) }' "$log" \
    || { echo "$deck: a transient stopped early or is missing (want $expected)" >&2; exit 1; }
}

# one "name = number" line of a log, or stop
block_value() {
  local log=$1 name=$2 value
  value=$(awk -v n="$name" '$1 == n && $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { v = $3 } END { print v }' "$log")
  [ -n "$value" ] || { echo "no $name in $log" >&2; exit 1; }
  echo "$value"
}

# rename the probe columns of a wrdata table to the names of the parameter set
block_rename() {
  local file=$1; shift
  local expression="" pair
  for pair in "$@"; do expression="$expression;s/${pair%%=*}/${pair#*=}/"; done
  sed -i "1{${expression#;}}" "$file"
}

# table check: header names, a row count and numbers only
block_table() {
  local file=$1 header=$2 rows=$3
  awk -v header="$header" -v rows="$rows" '
    NR == 1 { $1 = $1; if ($0 != header) { print FILENAME ": header is \"" $0 "\"" > "/dev/stderr"; bad = 1 } next }
    { for (i = 1; i <= NF; i++) if ($i !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) { print FILENAME ":" NR ": bad field " $i > "/dev/stderr"; bad = 1 }
      if (NF != split(header, names, " ")) bad = 1
      n++ }
    END { if (n < rows) { print FILENAME ": " n " rows, want " rows > "/dev/stderr"; bad = 1 } exit bad }' "$file" \
    || { echo "table $file is malformed" >&2; exit 1; }
}

# the data interpolator's outputs at code 0 as sources pidp and pidn: its mean, then the
# period of period.txt repeated for cycles 0 to N, the first from 10 ps
replay_period() {
  awk -v n="$1" '
  { t[NR] = $1; p[NR] = $2; q[NR] = $3; sp += $2; sq += $3 }
  END {
    line_p = sprintf("0 %.6f", sp / NR); line_n = sprintf("0 %.6f", sq / NR)
    for (c = 0; c <= n; c++)
      for (i = 1; i <= NR; i++) {
        if (c == 0 && t[i] < 10) continue
        line_p = line_p sprintf(" %.5fp %.6f", t[i] + 125 * c, p[i])
        line_n = line_n sprintf(" %.5fp %.6f", t[i] + 125 * c, q[i])
      }
    print "Vpidp pidp 0 PWL(" line_p ")"
    print "Vpidn pidn 0 PWL(" line_n ")"
  }' period.txt
}

# four slicers as gate loads, clock held low, trim at zero
slicer_loads() {
  local input_p=$1 input_n=$2 index
  echo "Vhold_clock hold_clock 0 0"
  echo "Vhold_trim hold_trim 0 0"
  for index in 0 1 2 3; do
    echo "Xload$index $input_p $input_n hold_clock hold_trim hold_trim hold_trim hold_trim hold_trim hold_trim load_q$index load_qb$index vbs_la vdd 0 slicer"
    echo "Cload_q$index load_q$index 0 1f"
  done
}

# detector at the pattern mean with the test current at the illuminated pad, pads,
# bias, tia, and la with cal_en low through 1 kOhm, into the four slicers
front_end_noise_netlist() {
  cat <<NET
.include $root/benches/detector.inc
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias
Vpat pat 0 $blocks_pattern_mean
Xdet pat inp inn detector
Xpad inp inn pads
Itest 0 inp dc 0 ac 1
Xtia inp inn tiap tian vbn_tia vdd 0 tia
Xla tiap tian slp sln cal_en vbn_la vbs_la vdd 0 la
Vcal ccal 0 0
Rcal ccal cal_en 1k
$(slicer_loads slp sln)
NET
}

# select levels of one interpolator through 1 kOhm, from a schedule of "time code" pairs,
# each change ramped over 20 ps from its time
select_sources() {
  local name=$1 schedule=$2
  awk -v name="$name" -v schedule="$schedule" 'BEGIN {
    count = split(schedule, word, " ")
    for (bit = 0; bit < 32; bit++) {
      k = int(bit / 2)
      line = ""
      for (i = 1; i < count; i += 2) {
        code = word[i + 1]
        phase = int((code + 15 - k) / 16) % 4
        gray = (phase == 0) ? 0 : (phase == 1) ? 1 : (phase == 2) ? 3 : 2
        level = (bit % 2 == 1) ? int(gray / 2) % 2 : gray % 2
        if (i == 1) line = "0 " (level ? "{vdd}" : "0")
        else if (level != last) line = line sprintf(" %.4fp %s %.4fp %s", word[i] * 1e12, last ? "{vdd}" : "0", word[i] * 1e12 + 20, level ? "{vdd}" : "0")
        last = level
      }
      printf "V%s%d c%s%d 0 PWL(%s)\n", name, bit, name, bit, line
      printf "R%s%d c%s%d %s%d 1k\n", name, bit, name, bit, name, bit
    }
  }'
}

# the bench clocks of the lane deck, begun at mid-rail so the ac coupling starts settled;
# from 46 ps on they equal the lane's PULSE sources exactly
bench_clocks() {
  cat <<NET
Vip cip 0 ac 1 PWL(0 {vdd/2} 15p {vdd} 62.5p {vdd} 77.5p 0 125p 0 140p {vdd}) r=15p
Vin cin 0 PWL(0 {vdd/2} 15p 0 62.5p 0 77.5p {vdd} 125p {vdd} 140p 0) r=15p
Vqp cqp 0 PWL(0 {vdd/2} 15p 0 31.25p 0 46.25p {vdd} 93.75p {vdd} 108.75p 0 156.25p 0 171.25p {vdd}) r=46.25p
Vqn cqn 0 PWL(0 {vdd/2} 15p {vdd} 31.25p {vdd} 46.25p 0 93.75p 0 108.75p {vdd} 156.25p {vdd} 171.25p 0) r=46.25p
Rip cip ip 100
Rin cin in 100
Rqp cqp qp 100
Rqn cqn qn 100
NET
}

bus() {
  local name=$1 bit line=""
  for ((bit = 31; bit >= 0; bit--)); do line="$line $name$bit"; done
  echo "+$line"
}

# both interpolators and buffers, a clkload copy on each buffer for the divider and
# retimer clock pins, and optionally the four slicers on static inputs; the data and
# edge interpolators and buffers are the cells pi and clkbuf unless others are named
clock_path() {
  local common=$1 pi_data=${2:-pi} pi_edge=${3:-pi} buffer_data=${4:-clkbuf} buffer_edge=${5:-clkbuf} index clock
  cat <<NET
Xpid ip in qp qn
$(bus seld)
+ pidp pidn vbs_pi vdd 0 $pi_data
Xpie ip in qp qn
$(bus sele)
+ piep pien vbs_pi vdd 0 $pi_edge
Xckd pidp pidn clk_d clk_db vdd 0 $buffer_data
Xcke piep pien clk_e clk_eb vdd 0 $buffer_edge
Xloadd clk_d clk_db vdd 0 clkload
Xloade clk_e clk_eb vdd 0 clkload
NET
  if [ "$common" != none ]; then
    echo "Vstatic_p static_p 0 {$common + 0.01}"
    echo "Vstatic_n static_n 0 {$common - 0.01}"
    echo "Vstatic_trim static_trim 0 0"
    index=0
    for clock in clk_d clk_db clk_e clk_eb; do
      echo "Xslice$index static_p static_n $clock static_trim static_trim static_trim static_trim static_trim static_trim slice_q$index slice_qb$index vbs_la vdd 0 slicer"
      echo "Cslice_q$index slice_q$index 0 1f"
      index=$((index + 1))
    done
  fi
}

# rising crossings of a column through a level, "time" per line in ps
rising_crossings() {
  local file=$1 column=$2 level=$3
  awk -v c="$column" -v v="$level" '
    NR == 1 { for (i = 1; i <= NF; i++) if ($i == c) k = i; if (!k) exit 2; next }
    { if (started && last < v && $k >= v) printf "%.4f\n", (t + (v - last) * ($1 - t) / ($k - last)) * 1e12
      started = 1; last = $k; t = $1 }' "$file" || { echo "no column $column in $file" >&2; exit 1; }
}

measure_blocks() {
  local out=$1 start_cpu
  mkdir -p "$out"
  out=$(cd "$out" && pwd)
  blocks_run=$(pwd)
  blocks_cpu=0
  mkdir -p blocks
  cp .spiceinit blocks/
  cd blocks

  local vdd=$SIGNOFF_VDD half
  half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

  # operating points, input noise and transimpedance
  { block_header "input noise with the detector, tia, la and slicer loads"
    front_end_noise_netlist
    cat <<NET

.control
op
let tia_common = (v(tiap) + v(tian))/2
let la_common = (v(slp) + v(sln))/2
echo "tia_common = \$&tia_common"
echo "la_common = \$&la_common"
ac lin 1 1meg 1meg
let zt = abs(v(tiap) - v(tian))
echo "zt_ohm = \$&zt"
noise v(slp,sln) Itest dec 20 1.2meg 12g
setplot noise2
let input_noise_ua = inoise_total*1e6
echo "input_noise_ua = \$&input_noise_ua"
.endc
.end
NET
  } > noise.sp
  block_run noise.sp 0
  local tia_common la_common zt input_noise
  tia_common=$(block_value noise.log tia_common)
  la_common=$(block_value noise.log la_common)
  zt=$(block_value noise.log zt_ohm)
  input_noise=$(block_value noise.log input_noise_ua)

  # clock path at code 0: noise at the crossing, and delay at two supplies
  local delta_supply=10e-3
  { block_header "interpolator and buffer delay per mV and noise at the crossing"
    cat <<NET
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias
$(bench_clocks)
Vzero zero 0 0
Xpi ip in qp qn
$(bus zero | sed 's/zero[0-9]*/zero/g')
+ outp outn vbs_pi vdd 0 pi
Xck outp outn clk clkb vdd 0 clkbuf
Cload_clk clk 0 6f
Cload_clkb clkb 0 7f

.control
* The buffer's later stages sit off their trip points in the operating point, because
* the ac coupling leaves them open loop, so the noise is read after the second inverter.
op
let crossing_level = v(xck.second_p)
echo "crossing_level = \$&crossing_level"
noise v(xck.second_p) Vip dec 20 10meg 100g
setplot noise2
let node_noise = onoise_total
echo "node_noise = \$&node_noise"
$(for index in 0 1; do
  change=$delta_supply; [ $index -eq 0 ] || change=-$delta_supply
  echo "alter vdd dc = $(awk -v v="$vdd" -v s="$change" 'BEGIN { print v + s }')"
  echo "tran 1p 1.5n 0 1p"
  echo "let tlast = time[length(time) - 1]"
  echo "echo \"reached = \$&tlast 1.5e-9\""
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "wrdata delay$index.txt v(clk)"
done)
.endc
.end
NET
  } > delay.sp
  block_run delay.sp 2
  local crossing_level node_noise delay_high delay_low delay_ps_per_mv clock_zero
  crossing_level=$(block_value delay.log crossing_level)
  node_noise=$(block_value delay.log node_noise)
  # delay as clk_delay takes it: mean of the first and fourth rise after 1 ns, modulo the period
  read -r delay_high delay_low < <(for index in 0 1; do
      rising_crossings delay$index.txt "v(clk)" "$half" | awk '$1 > 1000 { n++; if (n == 1) a = $1; if (n == 4) b = $1 }
        END { if (n < 4) exit 1; e = (a + b - 375) / 2; printf "%.4f ", e - 125 * int(e / 125) }' \
        || { echo "clk edges missing in delay$index.txt" >&2; exit 1; }
    done; echo)
  [ -n "$delay_low" ] || { echo "clock delay missing" >&2; exit 1; }
  delay_ps_per_mv=$(awk -v h="$delay_high" -v l="$delay_low" -v d="$delta_supply" 'BEGIN { printf "%.5f", (h - l) / (2 * d * 1e3) }')
  clock_zero=$(awk -v h="$delay_high" -v l="$delay_low" 'BEGIN { printf "%.3f", (h + l) / 2 }')

  # all 64 codes in one transient; the data interpolator steps n -> n+1 while the edge
  # one steps n+16 -> n+17, as in the lane, every 125 ps plus one code step, so each
  # code's edges keep the same distance from their select change
  local dwell=126.953125 offset=80 settle=1000 t0 schedule_d="" schedule_e="" n stop
  t0=$(awk -v c="$clock_zero" -v a="$offset" -v s="$settle" 'BEGIN { t = c - a; while (t < s) t += 125; printf "%.4f", t }')
  for ((n = 0; n <= 64; n++)); do
    schedule_d="$schedule_d $(awk -v t="$t0" -v n="$n" -v d="$dwell" 'BEGIN { printf "%.6e", (t + n * d) * 1e-12 }') $((n % 64))"
    schedule_e="$schedule_e $(awk -v t="$t0" -v n="$n" -v d="$dwell" 'BEGIN { printf "%.6e", (t + 31.25 + n * d) * 1e-12 }') $(((n + 16) % 64))"
  done
  stop=$(awk -v t="$t0" -v d="$dwell" -v a="$offset" 'BEGIN { printf "%.4e", (t + 64 * d + a + 140) * 1e-12 }')
  { block_header "both clock paths stepped through every code"
    cat <<NET
Vdd vdd 0 {vdd}
Vsense vdd vdd_sense 0
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias
$(bench_clocks)
$(select_sources seld "$schedule_d")
$(select_sources sele "$schedule_e")
$(clock_path none | sed 's/ vdd 0 / vdd_sense 0 /')

.options klu
.control
tran 1p $stop 0 1p
let tlast = time[length(time) - 1]
echo "reached = \$&tlast $stop"
meas tran path_current avg i(vsense) from=${settle}p to=$stop
echo "path_current = \$&path_current"
set wr_singlescale
set wr_vecnames
wrdata clock_wave.txt v(clk_d) v(clk_db) v(clk_e) v(clk_eb) v(xckd.second_p) v(pidp) v(pidn)
.endc
.end
NET
  } > clock.sp
  block_run clock.sp 1
  local path_current
  path_current=$(block_value clock.log path_current)

  # crossing of every clock in its code's window
  local crossing_file=crossings.txt clock
  : > "$crossing_file"
  for clock in clk_d clk_db clk_e clk_eb; do
    rising_crossings clock_wave.txt "v($clock)" "$half" | sed "s/^/$clock /" >> "$crossing_file"
  done
  awk -v t0="$t0" -v d="$dwell" -v a="$offset" '
    { t[$1, ++n[$1]] = $2 }
    END {
      shift["clk_d"] = 0; shift["clk_db"] = 62.5; shift["clk_e"] = 31.25; shift["clk_eb"] = 93.75
      for (code = 0; code <= 64; code++)
        for (c in shift) {
          want = t0 + code * d + a + shift[c]; found = 0
          for (i = 1; i <= n[c]; i++) if (t[c, i] > want - 40 && t[c, i] < want + 40) { found++; value = t[c, i] }
          if (found != 1) { printf "%s: %d rises near %.1f ps\n", c, found, want > "/dev/stderr"; exit 1 }
          print c, code, value
        }
    }' "$crossing_file" > edges.txt || { echo "clock edges missing" >&2; exit 1; }

  # replica of clk_d at code 0 for the trim deck, from 15 ps before its rise
  local rise_zero replica_start replica_rise
  rise_zero=$(awk '$1 == "clk_d" && $2 == 0 { print $3 }' edges.txt)
  replica_start=$(awk -v r="$rise_zero" 'BEGIN { printf "%.4f", r - 15 }')
  awk -v s="$replica_start" 'NR > 1 { t = $1 * 1e12 - s; if (t >= 0 && t <= 125 && (!n || t > last + 1e-4)) { printf "+ %.5fp %.6f\n", t, $2; last = t; n++ } }' clock_wave.txt > replica.inc
  [ "$(wc -l < replica.inc)" -gt 100 ] || { echo "clock replica too short" >&2; exit 1; }
  replica_rise=$(awk -v r="$rise_zero" -v s="$replica_start" 'BEGIN { printf "%.4f", r - s }')

  # one period of the data interpolator's outputs at code 0, ending 45 ps before the
  # period of the clk_d rise so that it holds no select change, for the aperture deck
  local period_start
  period_start=$(awk -v r="$rise_zero" 'BEGIN { printf "%.4f", r - 170 }')
  awk -v s="$period_start" '
    NR == 1 { for (i = 1; i <= NF; i++) { if ($i == "v(pidp)") p = i; if ($i == "v(pidn)") q = i } next }
    { t = $1 * 1e12 - s; if (t >= 0 && t < 125 && (!n || t > last + 1e-4)) { print t, $p, $q; last = t; n++ } }' clock_wave.txt > period.txt
  [ "$(wc -l < period.txt)" -gt 100 ] || { echo "interpolator period too short" >&2; exit 1; }

  # slope after the second inverter at its operating level, code 0, for the jitter
  local slope
  slope=$(awk -v r="$rise_zero" -v v="$crossing_level" '
    NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(xckd.second_p)") k = i; next }
    { tt = $1 * 1e12
      if (tt > r - 60 && tt < r && started && last < v && $k >= v) slope = ($k - last) / ((tt - t) * 1e-12)
      started = 1; last = $k; t = tt }
    END { if (slope <= 0) exit 1; printf "%.6e", slope }' clock_wave.txt) \
    || { echo "no crossing of the second inverter before clk_d at code 0" >&2; exit 1; }
  local jitter
  jitter=$(awk -v n="$node_noise" -v s="$slope" 'BEGIN { printf "%.4f", n / s * 1e12 }')

  # slicer threshold at the trim codes that set every bit weight, on the replica clock,
  # driven through the la load resistance, its q into the retiming latch
  # each trial stops 60 ps after the clock edge on the sign of the latch, which has
  # resolved by then at every corner (clock to q is 46 ps at ss for 2 mV)
  # each window is predicted from the slope so far; the slicer's hysteresis at ss (about
  # 1.7 mV) can put code 1 below code 0 and throw the next prediction off, so a threshold
  # at the edge of its window is searched again about that edge in a window four times
  # wider, up to four searches, and only then reported at the edge
  local trim_codes="0 1 -1 2 -2 4 -4 8 -8 16 -16 31 -31 21 -11" trim_checks="21 -11" trim_stop
  trim_stop=$(awk -v r="$replica_rise" 'BEGIN { printf "%.4e", (r + 60) * 1e-12 }')
  { block_header "slicer threshold against trim code, clk_d replica at code 0"
    cat <<NET
Vdd vdd 0 {vdd}
Vclock clk 0 PWL(
$(cat replica.inc)
+ )
Vtrial trial 0 0
Bp drive_p 0 v = $la_common + v(trial)/2
Bn drive_n 0 v = $la_common - v(trial)/2
Rp drive_p inp {680*res_scale}
Rn drive_n inn {680*res_scale}
Cw_inp inp 0 {0.15f*cap_scale}
Cw_inn inn 0 {0.15f*cap_scale}
$(for bit in 5 4 3 2 1 0; do echo "Vt$bit drive$bit 0 0"; echo "Rt$bit drive$bit trim$bit 1k"; done)
Iref 0 iref 20u
Rref iref 0 {1meg*res_scale}
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias
X1 inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vbs_la vdd 0 slicer
Vlatch_open latch_open 0 0
Xlatch q latch_open vdd latched vdd 0 demux_latch
Cw_q q 0 {0.15f*cap_scale}
Cw_qb qb 0 {0.15f*cap_scale}

.options klu
.control
let zero = 0
let slope_up = 1.3e-3
let slope_down = 1.3e-3
foreach signed $trim_codes
  let code = \$signed
  let sign_level = 0
  if code < 0
    let sign_level = $vdd
  end
  alter vt5 dc = \$&sign_level
  let magnitude = abs(code)
  let k = 0
  while k < 5
    let bit = floor(magnitude/(2^k)) - 2*floor(magnitude/(2^(k+1)))
    let level = bit*$vdd
    alter vt\$&k dc = \$&level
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
      alter vtrial dc = \$&middle
      tran 1p $trim_stop 0 1p
      let tlast = time[length(time) - 1]
      echo "reached = \$&tlast $trim_stop"
      let dlast = v(x1.out)[length(time) - 1] - v(x1.outb)[length(time) - 1]
      set dvalue = "\$&dlast"
      destroy all
      let dread = \$dvalue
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
  echo "searches = \$&searches"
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
  echo "threshold \$&code = \$&threshold_mv \$&edge"
end
.endc
.end
NET
  } > trim.sp
  block_run trim.sp searches 8
  awk '$1 == "threshold" && $5 == 1 { print "trim code " $2 ": threshold at the edge of its search window" > "/dev/stderr"; bad = 1 } END { exit bad }' trim.log \
    || exit 1

  # The threshold grows faster than the sum of the bit weights (by up to 4 mV at code
  # -31), and smoothly in the magnitude only to about 1.5 mV, so each sign is modelled
  # as shift = x + k x^2 of an additive trim strength x. Every bit's strength comes from
  # its own code, k from code 31 of that sign, so the table is exact at the single bits
  # and at +-31. Two composite codes, left out of the fit, check it. Each sign moves the
  # threshold the way that its code 31 was measured to, so a trim wired the other way
  # reaches the model as it is.
  local trim_check
  awk -v codes="$trim_codes" -v checks="$trim_checks" '
    function strength(y, k) {
      y = y < 0 ? -y : y
      return k == 0 ? y : (-1 + sqrt(1 + 4 * k * y)) / (2 * k)
    }
    function modelled(s, m, k,   x, w) {
      x = 0
      for (w = 1; w <= 16; w *= 2) if (int(m / w) % 2) x += strength(value[s * w] - value[0], k)
      return value[0] + s * way[s] * (x + k * x * x)
    }
    function fit(s,   low, high, k, i, target, got) {
      target = value[s * 31] - value[0]; target = target < 0 ? -target : target
      low = -0.004; high = 0.05
      for (i = 0; i < 60; i++) {
        k = (low + high) / 2
        got = modelled(s, 31, k) - value[0]; got = got < 0 ? -got : got
        if (got < target) low = k; else high = k
      }
      if (high - low > 1e-9 || k < -0.0039 || k > 0.0499) { print "trim fit failed for sign " s > "/dev/stderr"; exit 1 }
      return k
    }
    $1 == "threshold" && $3 == "=" { value[$2 + 0] = $4; seen[$2 + 0] = 1 }
    END {
      n = split(codes, list, " ")
      for (i = 1; i <= n; i++) if (!seen[list[i] + 0]) { print "no threshold at trim code " list[i] > "/dev/stderr"; exit 1 }
      # each sign moves the threshold the way that its code 31 was measured to
      way[1] = value[31] > value[0] ? 1 : -1; way[-1] = value[-31] < value[0] ? 1 : -1
      curve[1] = fit(1); curve[-1] = fit(-1)
      printf "trim_way_positive = %d\ntrim_way_negative = %d\n", way[1], way[-1]
      printf "trim_curvature_positive = %.6f\ntrim_curvature_negative = %.6f\n", curve[1], curve[-1]
      worst = 0; bits = 0
      n = split(checks, held, " ")
      for (i = 1; i <= n; i++) {
        c = held[i] + 0; m = c < 0 ? -c : c; s = c < 0 ? -1 : 1
        guess = modelled(s, m, curve[s])
        sum = modelled(s, m, 0)
        e = value[c] - guess; if (e < 0) e = -e; if (e > worst) worst = e
        e = value[c] - sum; if (e < 0) e = -e; if (e > bits) bits = e
        name = c < 0 ? "minus" (-c) : c
        printf "trim_code_%s_mv = %.4f\ntrim_code_%s_modelled_mv = %.4f\ntrim_code_%s_bit_sum_mv = %.4f\n", name, value[c], name, guess, name, sum
      }
      printf "trim_model_error_mv = %.4f\ntrim_bit_sum_error_mv = %.4f\n", worst, bits
      print "code d0_mv d1_mv e0_mv e1_mv" > "trim_table.txt"
      for (code = -31; code <= 31; code++) {
        m = code < 0 ? -code : code; s = code < 0 ? -1 : 1
        v = code == 0 ? value[0] : modelled(s, m, curve[s])
        printf "%d %.4f %.4f %.4f %.4f\n", code, v, v, v, v > "trim_table.txt"
      }
    }' trim.log > trim_check.txt || exit 1
  cat trim_check.txt
  local threshold_zero
  threshold_zero=$(awk '$1 == "threshold" && $2 == 0 { print $4 / 1e3 }' trim.log)

  # aperture: the data interpolator's outputs at code 0 replayed into a clock buffer that
  # carries its clkload and the d0 and d1 slicers, so the edge has the slicers' own load.
  # The slicer under test runs three cycles of alternating decisions before the test, the
  # last one high, because its instant depends on the state it starts from (a lone slicer
  # from its operating point samples 1.6 ps later at ss). Loads and drive are those of the
  # direct sampling deck, q read 85 ps after the clock.
  local cycles=3 reference stop_aperture
  reference=$(awk -v c="$cycles" 'BEGIN { printf "%.4f", 45 + 125 * c }')
  stop_aperture=$(awk -v r="$reference" 'BEGIN { printf "%.4e", (r + 85) * 1e-12 }')
  pulse() { echo "max(0, min(1, (time - $1)/10e-12 + 0.5))*max(0, min(1, ($1 + 50e-12 - time)/10e-12 + 0.5))"; }
  local terms_d="" terms_db="" cycle centre
  for ((cycle = 0; cycle <= cycles; cycle++)); do
    centre=$(awk -v c="$cycle" -v n="$cycles" 'BEGIN { printf "%.4e", (45 + 125 * c + ((n - 1 - c) % 2 ? 25 : -20)) * 1e-12 }')
    [ "$cycle" -lt "$cycles" ] && terms_d="$terms_d + $(pulse "$centre")"
    centre=$(awk -v c="$cycle" 'BEGIN { printf "%.4e", (107.5 + 125 * c + (c % 2 ? 25 : -20)) * 1e-12 }')
    terms_db="$terms_db + $(pulse "$centre")"
  done
  { block_header "slicer aperture on a loaded clock buffer at code 0"
    cat <<NET
Vdd vdd 0 {vdd}
$(replay_period "$cycles")
Xckd pidp pidn clk_d clk_db vdd 0 clkbuf
Xloadd clk_d clk_db vdd 0 clkload
Vwhen when 0 0
Bdata0 data0 0 v = $threshold_zero - $blocks_aperture_step/2 + $blocks_aperture_step*($(pulse "v(when)")$terms_d)
Bdata1 data1 0 v = $threshold_zero - $blocks_aperture_step/2 + $blocks_aperture_step*(0$terms_db)
Bp0 data_p0 0 v = $la_common + v(data0)/2
Bn0 data_n0 0 v = $la_common - v(data0)/2
Bp1 data_p1 0 v = $la_common + v(data1)/2
Bn1 data_n1 0 v = $la_common - v(data1)/2
Vtrim trim 0 0
Iref 0 iref 20u
Rref iref 0 {1meg*res_scale}
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias
Xslice0 data_p0 data_n0 clk_d trim trim trim trim trim trim q0 qb0 vbs_la vdd 0 slicer
Xslice1 data_p1 data_n1 clk_db trim trim trim trim trim trim q1 qb1 vbs_la vdd 0 slicer
Cq0 q0 0 1f
Cq1 q1 0 1f

.options klu
.control
let early = ${reference}e-12 - 3e-12
let late = ${reference}e-12 + 13e-12
let step = 0
while step < 6
  let middle = (early + late)/2
  alter vwhen dc = \$&middle
  tran 1p $stop_aperture 0 1p
  let tlast = time[length(time) - 1]
  echo "reached = \$&tlast $stop_aperture"
  meas tran loaded_rise when v(clk_d)=$half rise=1 from=$(awk -v r="$reference" 'BEGIN { print r - 40 }')p
  meas tran previous_rise when v(clk_d)=$half rise=1 from=$(awk -v r="$reference" 'BEGIN { print r - 165 }')p
  echo "loaded_rise = \$&loaded_rise"
  echo "previous_rise = \$&previous_rise"
  let dlast = v(q0)[length(time) - 1] - v(qb0)[length(time) - 1]
  set dvalue = "\$&dlast"
  destroy all
  let dread = \$dvalue
  if dread > 0
    let early = middle
  else
    let late = middle
  end
  let step = step + 1
end
let instant_ps = (early + late)/2*1e12
echo "instant_ps = \$&instant_ps"
.endc
.end
NET
  } > aperture.sp
  block_run aperture.sp 6
  local instant loaded_rise previous_rise aperture clock_offset load_delay
  instant=$(block_value aperture.log instant_ps)
  loaded_rise=$(awk -v t="$(block_value aperture.log loaded_rise)" 'BEGIN { printf "%.4f", t * 1e12 }')
  previous_rise=$(awk -v t="$(block_value aperture.log previous_rise)" 'BEGIN { printf "%.4f", t * 1e12 }')
  awk -v i="$instant" -v r="$reference" 'BEGIN { exit !(i > r - 2.8 && i < r + 12.8) }' \
    || { echo "sampling instant at the edge of the aperture search" >&2; exit 1; }
  awk -v a="$loaded_rise" -v b="$previous_rise" 'BEGIN { e = a - b - 125; exit !(e < 0.3 && e > -0.3) }' \
    || { echo "aperture deck clock not settled ($previous_rise, $loaded_rise ps)" >&2; exit 1; }
  aperture=$(awk -v i="$instant" -v r="$loaded_rise" 'BEGIN { printf "%.4f", i - r }')
  clock_offset=$(awk -v i="$instant" -v r="$reference" 'BEGIN { printf "%.4f", i - r }')
  load_delay=$(awk -v l="$loaded_rise" -v r="$reference" 'BEGIN { printf "%.4f", l - r }')

  # edge instant: the same loaded buffer, its slicer driven by the front end itself
  # (detector, pads, tia and la with four slicers on its outputs) through a full rising
  # crossing near clock cycle 2 and a falling one near cycle 4, each after a run of the
  # other bit. The aperture above comes from a data step of 5 mV, while the lane's edge
  # slicers decide on limited crossings of 9 to 14 mV/ps, where the flip point lies about
  # 2 ps from the small step's. The crossing's time at the slicer input comes from each
  # transient, so the front end's delay needs no model. The mean of both crossings
  # leaves out the slicer's offset; the slicer decided the other bit a cycle before.
  local edge_rise_cycle=2 edge_fall_cycle=4 edge_stop edge_target_r edge_target_f
  edge_stop=$(awk -v l="$loaded_rise" -v c="$edge_fall_cycle" -v n="$cycles" 'BEGIN { printf "%.4e", (l + 125 * (c - n) + 85) * 1e-12 }')
  edge_target_r=$(awk -v l="$loaded_rise" -v a="$aperture" -v c="$edge_rise_cycle" -v n="$cycles" 'BEGIN { printf "%.4f", l + a + 125 * (c - n) }')
  edge_target_f=$(awk -v l="$loaded_rise" -v a="$aperture" -v c="$edge_fall_cycle" -v n="$cycles" 'BEGIN { printf "%.4f", l + a + 125 * (c - n) }')
  ramp() { echo "max(0, min(1, (time - $1)/10e-12 + 0.5))"; }
  { block_header "edge slicer instant on a limited crossing, loaded clock buffer at code 0"
    cat <<NET
.include $root/benches/detector.inc
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias
$(replay_period "$edge_fall_cycle")
Xckd pidp pidn clk_d clk_db vdd 0 clkbuf
Xloadd clk_d clk_db vdd 0 clkload
Vrise rise 0 0
Vfall fall 0 0
Bpat pat 0 v = $blocks_pattern_mean*(1 - $(ramp 15e-12)) + $(ramp "v(rise)")*(1 - $(ramp "v(fall)"))
Xdet pat inp inn detector
Xpad inp inn pads
Xtia inp inn tiap tian vbn_tia vdd 0 tia
Xla tiap tian slp sln cal_en vbn_la vbs_la vdd 0 la
Vcal ccal 0 0
Rcal ccal cal_en 1k
Bdifference difference 0 v = v(slp) - v(sln)
Bdecided decided 0 v = v(q0) - v(qb0)
Vtrim trim 0 0
Vhold_clock hold_clock 0 0
Xslice0 slp sln clk_d trim trim trim trim trim trim q0 qb0 vbs_la vdd 0 slicer
Xslice1 slp sln clk_db trim trim trim trim trim trim q1 qb1 vbs_la vdd 0 slicer
Xslice2 slp sln hold_clock trim trim trim trim trim trim q2 qb2 vbs_la vdd 0 slicer
Xslice3 slp sln hold_clock trim trim trim trim trim trim q3 qb3 vbs_la vdd 0 slicer
Cq0 q0 0 1f
Cq1 q1 0 1f
Cq2 q2 0 1f
Cq3 q3 0 1f

.options klu
.control
* a first transient with the crossings 100 ps early gives the front end's delay;
* figures cross destroy all as strings, because vectors of a transient's plot go with it
let rise_at = ${edge_target_r}e-12 - 100e-12
let fall_at = ${edge_target_f}e-12 - 100e-12
alter vrise dc = \$&rise_at
alter vfall dc = \$&fall_at
tran 1p $edge_stop 0 1p
let tlast = time[length(time) - 1]
echo "reached = \$&tlast $edge_stop"
meas tran probe_r when v(difference)=0 rise=1 from=\$&rise_at
meas tran probe_f when v(difference)=0 fall=1 from=\$&fall_at
meas tran clock_r when v(clk_d)=$half rise=1 from=$(awk -v t="$edge_target_r" 'BEGIN { print t - 40 }')p
meas tran clock_f when v(clk_d)=$half rise=1 from=$(awk -v t="$edge_target_f" 'BEGIN { print t - 40 }')p
set text_probe_r = "\$&probe_r"
set text_probe_f = "\$&probe_f"
set text_clock_r = "\$&clock_r"
set text_clock_f = "\$&clock_f"
destroy all
let clock_r = \$text_clock_r
let clock_f = \$text_clock_f
let delay_r = \$text_probe_r - rise_at
let delay_f = \$text_probe_f - fall_at
let early_r = ${edge_target_r}e-12 - delay_r - 5e-12
let late_r = ${edge_target_r}e-12 - delay_r + 5e-12
let early_f = ${edge_target_f}e-12 - delay_f - 5e-12
let late_f = ${edge_target_f}e-12 - delay_f + 5e-12
* a crossing whose flip lies outside its window (a front end far from the design)
* is searched again once, 40 ps on the side where it left, in 7 steps
let low_r = early_r
let high_r = late_r
let low_f = early_f
let high_f = late_f
let sum_r = 0
let sum_f = 0
let runs = 1
let steps = 5
let passes = 0
let searching = 1
while searching > 0
  let step = 0
  while step < steps
    let rise_at = (early_r + late_r)/2
    let fall_at = (early_f + late_f)/2
    alter vrise dc = \$&rise_at
    alter vfall dc = \$&fall_at
    tran 1p $edge_stop 0 1p
    let tlast = time[length(time) - 1]
    echo "reached = \$&tlast $edge_stop"
    meas tran cross_r when v(difference)=0 rise=1 from=\$&early_r
    meas tran cross_f when v(difference)=0 fall=1 from=\$&early_f
    meas tran decided_r find v(decided) at=$(awk -v t="$edge_target_r" -v a="$aperture" 'BEGIN { print t - a + 85 }')p
    let decided_f = v(decided)[length(time) - 1]
    set text_cross_r = "\$&cross_r"
    set text_cross_f = "\$&cross_f"
    set text_decided_r = "\$&decided_r"
    set text_decided_f = "\$&decided_f"
    destroy all
    let sum_r = sum_r + \$text_cross_r - rise_at
    let sum_f = sum_f + \$text_cross_f - fall_at
    let runs = runs + 1
    let rread = \$text_decided_r
    let fread = \$text_decided_f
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
    let high_r = low_r
    let low_r = low_r - 40e-12
  end
  if above_r > 0
    let low_r = high_r
    let high_r = high_r + 40e-12
  end
  if below_f > 0
    let high_f = low_f
    let low_f = low_f - 40e-12
  end
  if above_f > 0
    let low_f = high_f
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
echo "edge_rise_ps = \$&edge_rise_ps"
echo "edge_fall_ps = \$&edge_fall_ps"
echo "edge_delay_ps = \$&edge_delay_ps"
echo "edge_runs = \$&runs"
echo "edge_outside = \$&outside"
echo "edge_passes = \$&passes"
.endc
.end
NET
  } > edge.sp
  block_run edge.sp edge_runs 1
  local edge_rise edge_fall edge_aperture edge_shift
  edge_rise=$(block_value edge.log edge_rise_ps)
  edge_fall=$(block_value edge.log edge_fall_ps)
  [ "$(block_value edge.log edge_outside)" = 0 ] \
    || { echo "edge instant outside its second search ($edge_rise, $edge_fall ps against aperture $aperture ps)" >&2; exit 1; }
  edge_aperture=$(awk -v r="$edge_rise" -v f="$edge_fall" 'BEGIN { printf "%.4f", (r + f) / 2 }')
  edge_shift=$(awk -v e="$edge_aperture" -v a="$aperture" 'BEGIN { printf "%.4f", e - a }')

  # clock table: each clock's rise without the slicers in its code's window, plus the
  # instant's offset from it at code 0, modulo 125 ps
  awk -v a="$clock_offset" '
    { t = $3 + a; t = t - 125 * int(t / 125); if (t < 0) t += 125; v[$1, $2] = t }
    END {
      print "code d0_ps d1_ps e0_ps e1_ps"
      for (code = 0; code < 64; code++) {
        e = (code + 48) % 64
        printf "%d %.4f %.4f %.4f %.4f\n", code, v["clk_d", code], v["clk_db", code], v["clk_e", e], v["clk_eb", e]
      }
      r = v["clk_d", 64] - v["clk_d", 0]; r -= 125 * int(r / 125 + (r < 0 ? -0.5 : 0.5))
      printf "clock_repeat_ps = %.4f\n", r > "/dev/stderr"
    }' edges.txt > clock_table.txt || exit 1

  # front end step from the operating point at the PRBS7 mean
  local fe_stop=2.6e-9
  { block_header "front end step response"
    cat <<NET
.include $root/benches/detector.inc
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias
Vpat pat 0 PWL(0 $blocks_pattern_mean $blocks_t_step $blocks_pattern_mean {$blocks_t_step + 10p} {$blocks_pattern_mean + $blocks_step_delta})
Xdet pat inp inn detector
Xpad inp inn pads
Xtia inp inn tiap tian vbn_tia vdd 0 tia
Xla tiap tian slp sln cal_en vbn_la vbs_la vdd 0 la
Vcal ccal 0 0
Rcal ccal cal_en 1k
$(slicer_loads slp sln)

.options klu
.control
tran 1p $fe_stop 0 1p
let tlast = time[length(time) - 1]
echo "reached = \$&tlast $fe_stop"
set wr_singlescale
set wr_vecnames
wrdata frontend_step.txt v(tiap) v(tian) v(xla.stage1p) v(xla.stage1n) v(xla.stage2p) v(xla.stage2n) v(slp) v(sln)
.endc
.end
NET
  } > frontend_step.sp
  block_run frontend_step.sp 1

  # la alone from the tia's output common mode through 100 Ohm a side, as in the offset loop deck
  local ramp_stop=2.4e-9 step_stop=1.0e-9
  la_deck() {
    local name=$1 wave=$2 stop=$3 start=$4
    { block_header "limiting amplifier, $name"
      cat <<NET
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias
Vdifference difference 0 PWL($wave)
Bp drive_p 0 v = $tia_common + v(difference)/2
Bn drive_n 0 v = $tia_common - v(difference)/2
Rp drive_p lainp 100
Rn drive_n lainn 100
Xla lainp lainn slp sln cal_en vbn_la vbs_la vdd 0 la
Vcal ccal 0 0
Rcal ccal cal_en 1k
$(slicer_loads slp sln)

.options klu
.control
tran 1p $stop $start 1p
let tlast = time[length(time) - 1]
echo "reached = \$&tlast $stop"
set wr_singlescale
set wr_vecnames
wrdata $name.txt v(lainp) v(lainn) v(xla.stage1p) v(xla.stage1n) v(xla.stage2p) v(xla.stage2n) v(slp) v(sln)
.endc
.end
NET
    } > $name.sp
    block_run $name.sp 1
  }
  # the input is parked at -250 mV before the ramp, fast against the offset loop
  la_deck la_ramp "0 0 100p 0 150p -0.25 300p -0.25 2300p 0.25 2400p 0.25" $ramp_stop 300p
  la_deck la_step "0 0 $blocks_t_step 0 {$blocks_t_step + 10p} 5m" $step_stop 0

  # la limited swing at two supplies, slicers left out as they draw no dc current
  { block_header "limiting amplifier swing against supply"
    cat <<NET
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias
Vdifference difference 0 PWL(0 0 50p 0.25 300p 0.25 350p -0.25 600p -0.25)
Bp drive_p 0 v = $tia_common + v(difference)/2
Bn drive_n 0 v = $tia_common - v(difference)/2
Rp drive_p lainp 100
Rn drive_n lainn 100
Xla lainp lainn slp sln cal_en vbn_la vbs_la vdd 0 la
Vcal ccal 0 0
Rcal ccal cal_en 1k

.options klu
.control
$(for index in 0 1; do
  change=$delta_supply; [ $index -eq 0 ] || change=-$delta_supply
  echo "alter vdd dc = $(awk -v v="$vdd" -v s="$change" 'BEGIN { print v + s }')"
  echo "tran 1p 600p 0 1p"
  echo "let tlast = time[length(time) - 1]"
  echo "echo \"reached = \$&tlast 600e-12\""
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "wrdata level$index.txt v(slp) v(sln)"
done)
.endc
.end
NET
  } > la_level.sp
  block_run la_level.sp 2
  local swing_high swing_low level_per_mv
  read -r swing_high swing_low < <(for index in 0 1; do
      awk 'NR > 1 { t = $1 * 1e12; d = $2 - $3
             if (t >= 200 && t <= 300) { a += d; na++ } if (t >= 500 && t <= 600) { b += d; nb++ } }
           END { if (!na || !nb) exit 1; printf "%.6f ", a / na - b / nb }' level$index.txt \
        || { echo "la swing missing in level$index.txt" >&2; exit 1; }
    done; echo)
  [ -n "$swing_low" ] || { echo "la swing missing" >&2; exit 1; }
  level_per_mv=$(awk -v h="$swing_high" -v l="$swing_low" -v d="$delta_supply" 'BEGIN { printf "%.6f", (h - l) / ((h + l) / 2) / (2 * d * 1e3) }')

  # supply: bias, tia and la on the supply network with the aggressor, the pattern of
  # the lane deck at the detector, and the clock deck's mean current for both clock paths
  local supply_stop=10.5e-9
  "$meas" prbs --rate 16e9 --bits 180 --start 1e-9 --rise 10e-12 --node pat > pattern.inc
  { block_header "die supply with the aggressor"
    cat <<NET
$(supply_network 1)
$(front_end_sources)
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vlane 0 bias
Xtia inp inn tiap tian vbn_tia vlane 0 tia
Xla tiap tian slp sln cal_en vbn_la vbs_la vlane 0 la
Vcal ccal 0 0
Rcal ccal cal_en 1k
* interpolators and buffers by their mean current
Iclock vlane 0 $path_current

.options klu
.control
tran 1p $supply_stop 0 1p
let tlast = time[length(time) - 1]
echo "reached = \$&tlast $supply_stop"
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(vdie)
.endc
.end
NET
  } > supply.sp
  block_run supply.sp 1

  # parameter folder
  block_rename frontend_step.txt "v(xla.stage1p)=v(la1p)" "v(xla.stage1n)=v(la1n)" "v(xla.stage2p)=v(la2p)" "v(xla.stage2n)=v(la2n)"
  block_rename la_ramp.txt "v(xla.stage1p)=v(la1p)" "v(xla.stage1n)=v(la1n)" "v(xla.stage2p)=v(la2p)" "v(xla.stage2n)=v(la2n)"
  block_rename la_step.txt "v(xla.stage1p)=v(la1p)" "v(xla.stage1n)=v(la1n)" "v(xla.stage2p)=v(la2p)" "v(xla.stage2n)=v(la2n)"
  local columns="time v(tiap) v(tian) v(la1p) v(la1n) v(la2p) v(la2n) v(slp) v(sln)"
  block_table frontend_step.txt "$columns" 2500
  block_table la_ramp.txt "${columns/v(tiap) v(tian)/v(lainp) v(lainn)}" 2000
  block_table la_step.txt "${columns/v(tiap) v(tian)/v(lainp) v(lainn)}" 900
  block_table supply.txt "time v(vdie)" 10000
  block_table clock_table.txt "code d0_ps d1_ps e0_ps e1_ps" 64
  block_table trim_table.txt "code d0_mv d1_mv e0_mv e1_mv" 63
  cp frontend_step.txt la_ramp.txt la_step.txt supply.txt "$out/"
  cp clock_table.txt "$out/clock.txt"
  # schematic: the four slicers are one circuit, so d0 on the clk_d replica stands for all four
  cp trim_table.txt "$out/trim.txt"
  cat > "$out/figures.txt" <<FIGURES
corner = $SIGNOFF_CORNER
vdd = $vdd
t_step = $blocks_t_step
step_delta = $blocks_step_delta
input_noise_ua = $input_noise
zt_ohm = $zt
la_level_per_mv = $level_per_mv
clk_delay_ps_per_mv = $delay_ps_per_mv
clock_jitter_ps = $jitter
aperture_ps = $aperture
edge_shift_ps = $edge_shift
FIGURES

  echo "tia_common_v = $tia_common"
  echo "la_common_v = $la_common"
  echo "clock_path_current_ma = $(awk -v i="$path_current" 'BEGIN { printf "%.3f", i * 1e3 }')"
  echo "clock_zero_ps = $clock_zero"
  echo "clock_load_delay_ps = $load_delay"
  echo "sampling_offset_ps = $clock_offset"
  echo "edge_rise_ps = $edge_rise"
  echo "edge_fall_ps = $edge_fall"
  echo "jitter_node_noise_v = $node_noise"
  echo "jitter_slope_v_per_s = $slope"
  awk 'NR > 1 { if (n == 0 || $2 > hi) hi = $2; if (n == 0 || $2 < lo) lo = $2; n++ } END { printf "supply_ripple_mv = %.3f\n", (hi - lo) * 1e3 }' supply.txt
  echo "blocks_cpu_s = $blocks_cpu"
  cd "$blocks_run"
}
