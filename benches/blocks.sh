# Block decks of benches/blocks at the current corner, run in the run folder's
# blocks/ subfolder and collected into the lane model's parameter folder. The
# clock decks run one after another; the front-end decks and the lane start,
# which need only the operating points, run beside them.
# Sourced after benches/common.sh and enter_run_folder.

# clock period in ps of the line rate, 8 GHz at 16 Gb/s
blocks_period=$(awk -v r="${rate:-16e9}" 'BEGIN { printf "%.10g", 2e12 / r }')

# the lane's start runs a word past the pattern's first 1.5 ns, and its slicer input
# from there on sets the model's edge delays
lane_start_stop=4.5e-9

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

# a deck of benches/blocks, copied into the folder and run there
block_deck() {
  cp "$root/benches/blocks/$1" .
  block_run "$@"
}

# A part of the stage that needs only the operating points runs beside the
# clock decks, in a folder of its own beside blocks/ (so that the decks'
# ../ includes still reach the run folder), on a copy of values.inc as it
# stands; block_side_join waits for it, moves what it made into blocks/ and
# adds its CPU seconds. Each part is one ngspice run at a time.
block_side() {
  local name=$1 side=$blocks_run/blocks_$1
  rm -rf "$side"
  mkdir -p "$side"
  cp .spiceinit values.inc "$side/"
  # (errexit holds in the subshell only outside an && list)
  (
    cd "$side"
    blocks_cpu=0
    "blocks_$name"
    echo "$blocks_cpu" > cpu.txt
  ) > "$side/out.txt" 2> "$side/err.txt" &
  block_sides="$block_sides $name:$!"
}

block_side_join() {
  local entry name side failed=0 file
  for entry in $block_sides; do
    name=${entry%%:*}
    wait "${entry#*:}" || failed=1
    side=$blocks_run/blocks_$name
    cat "$side/err.txt" >&2
    [ "$failed" -eq 0 ] && [ -s "$side/cpu.txt" ] || { echo "block stage part $name failed" >&2; exit 1; }
    blocks_cpu=$(awk -v a="$blocks_cpu" -v b="$(cat "$side/cpu.txt")" 'BEGIN { printf "%.1f", a + b }')
    cat "$side/out.txt"
    for file in "$side"/*; do
      case ${file##*/} in values.inc|out.txt|err.txt|cpu.txt) ;; *) mv "$file" . ;; esac
    done
    rm -rf "$side"
  done
  block_sides=""
}

# front end step, la ramp and step, and the la levels at two supplies
blocks_front() {
  block_deck frontend_step.sp 1
  block_deck la_ramp.sp 1
  block_deck la_step.sp 1
  block_deck la_level.sp 2
}

# corner values for the later decks
block_param() {
  echo ".param $1=$2" >> values.inc
}

# one "name = number" line of a log, or stop
block_value() {
  local log=$1 name=$2 value
  value=$(awk -v n="$name" '$1 == n && $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { v = $3 } END { print v }' "$log")
  [ -n "$value" ] || { echo "no $name in $log" >&2; exit 1; }
  echo "$value"
}

# one .param of benches/blocks/levels.inc as written there
block_level() {
  awk -v n="$1" '$1 == ".param" { split($2, pair, "="); if (pair[1] == n) { print pair[2]; found = 1 } }
    END { exit !found }' "$root/benches/blocks/levels.inc" || { echo "no $1 in levels.inc" >&2; exit 1; }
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

# the data interpolator's outputs at code 0 as sources pidp and pidn: the period of
# period.txt repeated for cycles 0 to N from its value at the period's start, where the
# clock buffer starts from the clock deck's state (buffer_bias_p and buffer_bias_n)
replay_period() {
  awk -v n="$1" -v period="$blocks_period" '
  { t[NR] = $1; p[NR] = $2; q[NR] = $3 }
  END {
    across = (period - t[NR]) / (t[1] + period - t[NR])
    line_p = sprintf("0 %.6f", p[NR] + across * (p[1] - p[NR]))
    line_n = sprintf("0 %.6f", q[NR] + across * (q[1] - q[NR]))
    for (c = 0; c <= n; c++)
      for (i = 1; i <= NR; i++) {
        line_p = line_p sprintf(" %.5fp %.6f", t[i] + period * c, p[i])
        line_n = line_n sprintf(" %.5fp %.6f", t[i] + period * c, q[i])
      }
    print "Vpidp pidp 0 PWL(" line_p ")"
    print "Vpidn pidn 0 PWL(" line_n ")"
  }' period.txt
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

# rising crossings of a column through a level, "time" per line in ps
rising_crossings() {
  local file=$1 column=$2 level=$3
  awk -v c="$column" -v v="$level" '
    NR == 1 { for (i = 1; i <= NF; i++) if ($i == c) k = i; if (!k) exit 2; next }
    { if (started && last < v && $k >= v) printf "%.4f\n", (t + (v - last) * ($1 - t) / ($k - last)) * 1e12
      started = 1; last = $k; t = $1 }' "$file" || { echo "no column $column in $file" >&2; exit 1; }
}

# Netlist helpers of the sampling, clock mismatch and noise benches, which write their
# decks in the shell. The block decks use the fragments of benches/blocks instead.
blocks_aperture_step=$(block_level aperture_step)

# deck title, corner header and cells
block_header() {
  echo "* $1 at $SIGNOFF_CORNER"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $blocks_run/cells.inc"
}

# detector at the pattern mean with the test current at the illuminated pad, pads,
# bias, tia, and la with cal_en low through 1 kOhm, into the four slicers, from the
# block stage's own fragments
front_end_noise_netlist() {
  cat <<NET
Vdd vdd 0 {vdd}
.include $root/benches/blocks/levels.inc
.include $root/benches/blocks/bias.inc
Vpat pat 0 {pattern_mean}
.include $root/benches/blocks/front_end.inc
Itest 0 inp dc 0 ac 1
.include $root/benches/blocks/slicer_loads.inc
NET
}

bench_clocks() {
  cat "$root/benches/blocks/bench_clocks.inc"
}

# the bench clocks of bench_clocks.inc at another period, in step with the lane's
# PULSE sources from a quarter period plus one edge on
bench_clocks_at() {
  local period=$1
  [ "$period" != 125 ] || { bench_clocks; return; }
  awk -v p="$period" 'BEGIN {
    half = p / 2; quarter = p / 4
    printf "* bench clocks at a %g ps period, written by benches/blocks.sh\n", p
    printf "Vip cip 0 ac 1 PWL(0 {vdd/2} 15p {vdd} %gp {vdd} %gp 0 %gp 0 %gp {vdd}) r=15p\n", half, half + 15, p, p + 15
    printf "Vin cin 0 PWL(0 {vdd/2} 15p 0 %gp 0 %gp {vdd} %gp {vdd} %gp 0) r=15p\n", half, half + 15, p, p + 15
    printf "Vqp cqp 0 PWL(0 {vdd/2} 15p 0 %gp 0 %gp {vdd} %gp {vdd} %gp 0 %gp 0 %gp {vdd}) r=%gp\n",
      quarter, quarter + 15, quarter + half, quarter + half + 15, quarter + p, quarter + p + 15, quarter + 15
    printf "Vqn cqn 0 PWL(0 {vdd/2} 15p {vdd} %gp {vdd} %gp 0 %gp 0 %gp {vdd} %gp {vdd} %gp 0) r=%gp\n",
      quarter, quarter + 15, quarter + half, quarter + half + 15, quarter + p, quarter + p + 15, quarter + 15
    print "Rip cip ip 100"; print "Rin cin in 100"; print "Rqp cqp qp 100"; print "Rqn cqn qn 100"
  }'
}

# both interpolators and buffers through the lane top's routes, a clkload copy on each
# buffer for the divider and retimer clock pins, and optionally the four slicers on static inputs; the data and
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
Xckd pidp pidn ckd ckdb vdd 0 $buffer_data
Xcke piep pien cke ckeb vdd 0 $buffer_edge
Xr_clk_d ckd clk_d 0 route path=3
Xr_clk_db ckdb clk_db 0 route path=3
Xr_clk_e cke clk_e 0 route path=3
Xr_clk_eb ckeb clk_eb 0 route path=3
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

# The lane on transistors at code 0 under the lane deck's network, pattern and
# clocks gives the die supply and the slicer input of its first words. The
# network alone then carries the ring's decay on, driven by the lane's current
# with its last word repeated.
blocks_start() {
  "$meas" prbs --rate "${rate:-16e9}" --bits "$(awk -v p="$period" 'BEGIN { print int(180 * 125 / p + 0.5) }')" \
    --start 1e-9 --rise 10e-12 --node pat > pattern.inc
  lane_controls 0 0 0 0 0 > controls.inc
  { lane_netlist "lane start at $SIGNOFF_CORNER for the die supply and the slicer input" "$blocks_run/cells.inc"
    cat <<CONTROL

.options klu
.control
tran 1p $lane_start_stop 0 1p
let tlast = time[length(time) - 1]
echo "reached = \$&tlast $lane_start_stop"
set wr_singlescale
set wr_vecnames
wrdata lane_start.txt v(vdie) i(vmeas) v(xlane.slp) v(xlane.sln)
.endc
.end
CONTROL
  } > lane_start.sp
  block_run lane_start.sp 1
  awk -v word="$(awk -v r="${rate:-16e9}" 'BEGIN { printf "%.6e", 32 / r }')" -v stop="$lane_start_stop" '
    NR > 1 { t[++n] = $1; i[n] = $3 }
    END {
      from = stop - word
      if (n < 100 || t[n] < stop * 0.9999 || t[1] > 0) exit 1
      print "* the lane current of lane_start.sp, its last word repeated, written by benches/blocks.sh"
      print "* as a voltage, because ngspice repeats the PWL of voltage sources only"
      print "Glane vdie 0 lane_current 0 1"
      printf "Vlane_current lane_current 0 PWL(0 %.6e", i[1]
      for (k = 2; k <= n; k++) {
        if (t[k - 1] < from && t[k] > from)
          printf "\n+ %.9e %.6e", from, i[k - 1] + (i[k] - i[k - 1]) * (from - t[k - 1]) / (t[k] - t[k - 1])
        if (t[k] > t[k - 1]) printf "\n+ %.9e %.6e", t[k], i[k]
      }
      printf ") r=%.9e\n", from
    }' lane_start.txt > lane_current.inc || { echo "lane current missing in lane_start.txt" >&2; exit 1; }
  aggressor_source vdie 16m > aggressor.inc
  block_deck supply.sp 1
  awk 'NR == 1 { print "time v(slp) v(sln)"; next } { print $1, $4, $5 }' lane_start.txt > slicer_input.txt
}

measure_blocks() {
  local out=$1
  mkdir -p "$out"
  out=$(cd "$out" && pwd)
  blocks_run=$(pwd)
  blocks_cpu=0
  mkdir -p blocks
  cp .spiceinit blocks/
  cd blocks
  echo "* corner values of the block decks at $SIGNOFF_CORNER, written by benches/blocks.sh" > values.inc

  local vdd=$SIGNOFF_VDD half period=$blocks_period
  half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
  bench_clocks_at "$period" > clocks.inc

  # operating points, input noise and transimpedance
  block_deck noise.sp 0
  local tia_common la_common zt input_noise
  tia_common=$(block_value noise.log tia_common)
  la_common=$(block_value noise.log la_common)
  zt=$(block_value noise.log zt_ohm)
  input_noise=$(block_value noise.log input_noise_ua)
  block_param tia_common "$tia_common"
  block_param la_common "$la_common"

  # the parts that need only these operating points, beside the clock decks
  block_sides=""
  block_side front
  block_side start

  # clock path at code 0: noise at the crossing, and delay at two supplies
  block_deck delay.sp 2
  local crossing_level node_noise delta_supply delay_high delay_low delay_ps_per_mv clock_zero
  crossing_level=$(block_value delay.log crossing_level)
  node_noise=$(block_value delay.log node_noise)
  delta_supply=$(block_value delay.log supply_step)
  # delay as clk_delay takes it: mean of the first and fourth rise after 1 ns, modulo the period
  read -r delay_high delay_low < <(for index in 0 1; do
      rising_crossings delay$index.txt "v(clk)" "$half" | awk -v p="$period" '$1 > 1000 { n++; if (n == 1) a = $1; if (n == 4) b = $1 }
        END { if (n < 4) exit 1; e = (a + b - 3 * p) / 2; printf "%.4f ", e - p * int(e / p) }' \
        || { echo "clk edges missing in delay$index.txt" >&2; exit 1; }
    done; echo)
  [ -n "$delay_low" ] || { echo "clock delay missing" >&2; exit 1; }
  delay_ps_per_mv=$(awk -v h="$delay_high" -v l="$delay_low" -v d="$delta_supply" 'BEGIN { printf "%.5f", (h - l) / (2 * d * 1e3) }')
  clock_zero=$(awk -v h="$delay_high" -v l="$delay_low" 'BEGIN { printf "%.3f", (h + l) / 2 }')

  # All 64 codes run in one transient. The data interpolator steps n -> n+1 while the
  # edge one steps n+16 -> n+17, as in the lane, every period plus one code step, so each
  # code's edges keep the same distance from their select change. The select change
  # leads clk_d by 80 ps at 8 GHz, and by the same part of a shorter period.
  local dwell offset settle=1000 t0 schedule_d="" schedule_e="" n stop
  read -r dwell offset < <(awk -v p="$period" 'BEGIN { printf "%.10g %.10g\n", p + p / 64, 80 * p / 125 }')
  t0=$(awk -v c="$clock_zero" -v a="$offset" -v s="$settle" -v p="$period" 'BEGIN { t = c - a; while (t < s) t += p; printf "%.4f", t }')
  for ((n = 0; n <= 64; n++)); do
    schedule_d="$schedule_d $(awk -v t="$t0" -v n="$n" -v d="$dwell" 'BEGIN { printf "%.6e", (t + n * d) * 1e-12 }') $((n % 64))"
    schedule_e="$schedule_e $(awk -v t="$t0" -v n="$n" -v d="$dwell" -v p="$period" 'BEGIN { printf "%.6e", (t + p / 4 + n * d) * 1e-12 }') $(((n + 16) % 64))"
  done
  stop=$(awk -v t="$t0" -v d="$dwell" -v a="$offset" 'BEGIN { printf "%.4e", (t + 64 * d + a + 140) * 1e-12 }')
  { echo "* select schedule of the clock deck at $SIGNOFF_CORNER, written by benches/blocks.sh"
    select_sources seld "$schedule_d"
    select_sources sele "$schedule_e"
  } > selects.inc
  block_param clock_settle "${settle}e-12"
  block_param clock_stop "$stop"
  block_deck clock.sp 1
  local path_current
  path_current=$(block_value clock.log path_current)

  # crossing of every clock in its code's window
  local crossing_file=crossings.txt clock
  : > "$crossing_file"
  for clock in clk_d clk_db clk_e clk_eb; do
    rising_crossings clock_wave.txt "v($clock)" "$half" | sed "s/^/$clock /" >> "$crossing_file"
  done
  awk -v t0="$t0" -v d="$dwell" -v a="$offset" -v p="$period" '
    { t[$1, ++n[$1]] = $2 }
    END {
      shift["clk_d"] = 0; shift["clk_db"] = p / 2; shift["clk_e"] = p / 4; shift["clk_eb"] = 3 * p / 4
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
  { echo "* clk_d at code 0 from the clock deck at $SIGNOFF_CORNER, written by benches/blocks.sh"
    echo "Vclock clk 0 PWL("
    awk -v s="$replica_start" -v p="$period" 'NR > 1 { t = $1 * 1e12 - s; if (t >= 0 && t <= p && (!n || t > last + 1e-4)) { printf "+ %.5fp %.6f\n", t, $2; last = t; n++ } }' clock_wave.txt
    echo "+ )"
  } > replica.inc
  [ "$(wc -l < replica.inc)" -gt "$(awk -v p="$period" 'BEGIN { print int(p) - 22 }')" ] || { echo "clock replica too short" >&2; exit 1; }
  replica_rise=$(awk -v r="$rise_zero" -v s="$replica_start" 'BEGIN { printf "%.4f", r - s }')

  # One period of the data interpolator's outputs at code 0, ending 45 ps before the
  # period of the clk_d rise so that it holds no select change, for the aperture and
  # edge decks.
  local period_start
  period_start=$(awk -v r="$rise_zero" -v p="$period" 'BEGIN { printf "%.4f", r - p - 45 }')
  awk -v s="$period_start" -v period="$period" '
    NR == 1 { for (i = 1; i <= NF; i++) { if ($i == "v(pidp)") p = i; if ($i == "v(pidn)") q = i } next }
    { t = $1 * 1e12 - s; if (t >= 0 && t < period && (!n || t > last + 1e-4)) { print t, $p, $q; last = t; n++ } }' clock_wave.txt > period.txt
  [ "$(wc -l < period.txt)" -gt "$(awk -v p="$period" 'BEGIN { print int(p * 0.8) }')" ] || { echo "interpolator period too short" >&2; exit 1; }

  # The clock buffer's coupling nodes at the period's start, from the clock deck. The
  # replays start there, so their buffer runs at its settled bias from the first cycle.
  # From the operating point at the mean input it would take several cycles to settle,
  # because the inverters' mean level under the full swing is not their trip point, and
  # at ss, 0.665 V and -20 C more than the aperture deck's three.
  awk -v s="$period_start" '
    NR == 1 { for (i = 1; i <= NF; i++) { if ($i == "v(xckd.bias_p)") p = i; if ($i == "v(xckd.bias_n)") q = i } next }
    { t = $1 * 1e12
      if (p && q && t >= s && n) {
        f = (s - last) / (t - last)
        printf ".param buffer_bias_p=%.6f\n.param buffer_bias_n=%.6f\n", bias_p + f * ($p - bias_p), bias_n + f * ($q - bias_n)
        found = 1; exit
      }
      n++; last = t; bias_p = $p; bias_n = $q }
    END { exit !found }' clock_wave.txt >> values.inc || { echo "no clock buffer state at the period start" >&2; exit 1; }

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

  # slicer threshold at the trim codes that set every bit weight, on the replica clock
  local trim_codes="0 1 -1 2 -2 4 -4 8 -8 16 -16 31 -31 21 -11" trim_checks="21 -11"
  block_param trim_stop "$(awk -v r="$replica_rise" 'BEGIN { printf "%.4e", (r + 60) * 1e-12 }')"
  block_deck trim.sp searches 8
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

  block_param threshold_zero "$threshold_zero"

  # aperture on the loaded buffer, its replay three cycles long, with the clk_d rises
  # of the replay 45 ps into each period
  local cycles=3 reference
  { echo "* data interpolator at code 0 from the clock deck at $SIGNOFF_CORNER, written by benches/blocks.sh"
    replay_period "$cycles"
  } > replay_aperture.inc
  # Below about 105 ps the window after a low decision overlaps the next high one, so
  # the sum is held at one there to keep the data step at its size.
  awk -v p="$period" 'BEGIN {
    for (k = 0; k < 4; k++) { d[k] = 45 + k * p; b[k] = d[k] + p / 2 }
    first = "v(centre) - {aperture_step}/2 + {aperture_step}*"
    held = sprintf(" + {aperture_step}/2*v(held)*ramp(%.4e)", (d[3] - 40) * 1e-12)
    zero = sprintf("window(v(when)) + window(%.4e) + window(%.4e) + window(%.4e)", (d[0] - 20) * 1e-12, (d[1] + 25) * 1e-12, (d[2] - 20) * 1e-12)
    one = sprintf("0 + window(%.4e) + window(%.4e) + window(%.4e) + window(%.4e)", (b[0] - 20) * 1e-12, (b[1] + 25) * 1e-12, (b[2] - 20) * 1e-12, (b[3] + 25) * 1e-12)
    if (p < 105) { zero = "min(1, " zero ")"; one = "min(1, " one ")" }
    printf "* data of the aperture deck at a %g ps period, written by benches/blocks.sh\n", p
    printf "Bdata0 data0 0 v = %s(%s)%s\n", first, zero, held
    printf "Bdata1 data1 0 v = %s(%s)\n", first, one
  }' > aperture_data.inc
  block_param aperture_reference "$(awk -v p="$period" 'BEGIN { printf "%ge-12", 45 + 3 * p }')"
  block_param aperture_previous_from "$(awk -v p="$period" 'BEGIN { printf "%ge-12", 45 + 2 * p - 40 }')"
  block_deck aperture.sp aperture_runs 1
  local instant loaded_rise previous_rise aperture clock_offset load_delay window_from window_to aperture_threshold
  aperture_threshold=$(block_value aperture.log threshold_mv)
  [ "$(block_value aperture.log threshold_outside)" = 0 ] \
    || { echo "slicer threshold on the aperture deck's clock outside its search ($aperture_threshold mV, code 0 on the trim deck $threshold_zero V)" >&2; exit 1; }
  reference=$(block_value aperture.log reference_ps)
  instant=$(block_value aperture.log instant_ps)
  window_from=$(block_value aperture.log window_from_ps)
  window_to=$(block_value aperture.log window_to_ps)
  loaded_rise=$(awk -v t="$(block_value aperture.log loaded_rise)" 'BEGIN { printf "%.4f", t * 1e12 }')
  previous_rise=$(awk -v t="$(block_value aperture.log previous_rise)" 'BEGIN { printf "%.4f", t * 1e12 }')
  awk -v i="$instant" -v a="$window_from" -v b="$window_to" 'BEGIN { exit !(i > a + 0.2 && i < b - 0.2) }' \
    || { echo "sampling instant at the edge of the aperture search ($instant ps in $window_from to $window_to ps)" >&2; exit 1; }
  awk -v a="$loaded_rise" -v b="$previous_rise" -v p="$period" 'BEGIN { e = a - b - p; exit !(e < 0.3 && e > -0.3) }' \
    || { echo "aperture deck clock not settled ($previous_rise, $loaded_rise ps)" >&2; exit 1; }
  aperture=$(awk -v i="$instant" -v r="$loaded_rise" 'BEGIN { printf "%.4f", i - r }')
  clock_offset=$(awk -v i="$instant" -v r="$reference" 'BEGIN { printf "%.4f", i - r }')
  load_delay=$(awk -v l="$loaded_rise" -v r="$reference" 'BEGIN { printf "%.4f", l - r }')

  # edge instant on the front end's own crossings near cycles 2 and 4 of the replay
  local edge_rise_cycle=2 edge_fall_cycle=4 edge_target_r edge_target_f
  edge_target_r=$(awk -v l="$loaded_rise" -v a="$aperture" -v c="$edge_rise_cycle" -v n="$cycles" -v p="$period" 'BEGIN { printf "%.4f", l + a + p * (c - n) }')
  edge_target_f=$(awk -v l="$loaded_rise" -v a="$aperture" -v c="$edge_fall_cycle" -v n="$cycles" -v p="$period" 'BEGIN { printf "%.4f", l + a + p * (c - n) }')
  block_param edge_stop "$(awk -v l="$loaded_rise" -v c="$edge_fall_cycle" -v n="$cycles" -v p="$period" 'BEGIN { printf "%.4e", (l + p * (c - n) + 85) * 1e-12 }')"
  block_param edge_target_r "${edge_target_r}e-12"
  block_param edge_target_f "${edge_target_f}e-12"
  block_param edge_clock_from_r "$(awk -v t="$edge_target_r" 'BEGIN { print t - 40 }')e-12"
  block_param edge_clock_from_f "$(awk -v t="$edge_target_f" 'BEGIN { print t - 40 }')e-12"
  block_param edge_decided_at "$(awk -v t="$edge_target_r" -v a="$aperture" 'BEGIN { print t - a + 85 }')e-12"
  { echo "* data interpolator at code 0 from the clock deck at $SIGNOFF_CORNER, written by benches/blocks.sh"
    replay_period "$edge_fall_cycle"
  } > replay_edge.inc
  block_deck edge.sp edge_runs 1
  local edge_rise edge_fall edge_aperture edge_shift
  edge_rise=$(block_value edge.log edge_rise_ps)
  edge_fall=$(block_value edge.log edge_fall_ps)
  [ "$(block_value edge.log edge_outside)" = 0 ] \
    || { echo "edge instant outside its second search ($edge_rise, $edge_fall ps against aperture $aperture ps)" >&2; exit 1; }
  edge_aperture=$(awk -v r="$edge_rise" -v f="$edge_fall" 'BEGIN { printf "%.4f", (r + f) / 2 }')
  edge_shift=$(awk -v e="$edge_aperture" -v a="$aperture" 'BEGIN { printf "%.4f", e - a }')

  # clock table: each clock's rise without the slicers in its code's window, plus the
  # instant's offset from it at code 0, modulo the period
  awk -v a="$clock_offset" -v p="$period" '
    { t = $3 + a; t = t - p * int(t / p); if (t < 0) t += p; v[$1, $2] = t }
    END {
      print "code d0_ps d1_ps e0_ps e1_ps"
      for (code = 0; code < 64; code++) {
        e = (code + 48) % 64
        printf "%d %.4f %.4f %.4f %.4f\n", code, v["clk_d", code], v["clk_db", code], v["clk_e", e], v["clk_eb", e]
      }
      r = v["clk_d", 64] - v["clk_d", 0]; r -= p * int(r / p + (r < 0 ? -0.5 : 0.5))
      printf "clock_repeat_ps = %.4f\n", r > "/dev/stderr"
    }' edges.txt > clock_table.txt || exit 1

  # the parts beside the clock decks
  block_side_join

  # la swing at two supplies
  local swing_high swing_low level_per_mv
  read -r swing_high swing_low < <(for index in 0 1; do
      awk 'NR > 1 { t = $1 * 1e12; d = $2 - $3
             if (t >= 200 && t <= 300) { a += d; na++ } if (t >= 500 && t <= 600) { b += d; nb++ } }
           END { if (!na || !nb) exit 1; printf "%.6f ", a / na - b / nb }' level$index.txt \
        || { echo "la swing missing in level$index.txt" >&2; exit 1; }
    done; echo)
  [ -n "$swing_low" ] || { echo "la swing missing" >&2; exit 1; }
  delta_supply=$(block_value la_level.log supply_step)
  level_per_mv=$(awk -v h="$swing_high" -v l="$swing_low" -v d="$delta_supply" 'BEGIN { printf "%.6f", (h - l) / ((h + l) / 2) / (2 * d * 1e3) }')

  # parameter folder
  block_rename frontend_step.txt "v(xla.stage1p)=v(la1p)" "v(xla.stage1n)=v(la1n)" "v(xla.stage2p)=v(la2p)" "v(xla.stage2n)=v(la2n)"
  block_rename la_ramp.txt "v(xla.stage1p)=v(la1p)" "v(xla.stage1n)=v(la1n)" "v(xla.stage2p)=v(la2p)" "v(xla.stage2n)=v(la2n)"
  block_rename la_step.txt "v(xla.stage1p)=v(la1p)" "v(xla.stage1n)=v(la1n)" "v(xla.stage2p)=v(la2p)" "v(xla.stage2n)=v(la2n)"
  local columns="time v(tiap) v(tian) v(la1p) v(la1n) v(la2p) v(la2n) v(slp) v(sln)"
  block_table frontend_step.txt "$columns" 2500
  block_table la_ramp.txt "${columns/v(tiap) v(tian)/v(lainp) v(lainn)}" 2000
  block_table la_step.txt "${columns/v(tiap) v(tian)/v(lainp) v(lainn)}" 900
  block_table supply.txt "time v(vdie)" 10000
  block_table slicer_input.txt "time v(slp) v(sln)" 4000
  block_table clock_table.txt "code d0_ps d1_ps e0_ps e1_ps" 64
  block_table trim_table.txt "code d0_mv d1_mv e0_mv e1_mv" 63
  cp frontend_step.txt la_ramp.txt la_step.txt supply.txt slicer_input.txt "$out/"
  cp clock_table.txt "$out/clock.txt"
  # schematic: the four slicers are one circuit, so d0 on the clk_d replica stands for all four
  cp trim_table.txt "$out/trim.txt"
  cat > "$out/figures.txt" <<FIGURES
corner = $SIGNOFF_CORNER
vdd = $vdd
t_step = $(block_level t_step)
step_delta = $(block_level step_delta)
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
  echo "aperture_threshold_shift_mv = $(awk -v a="$aperture_threshold" -v z="$threshold_zero" 'BEGIN { printf "%.4f", a - z * 1e3 }')"
  echo "sampling_offset_ps = $clock_offset"
  echo "edge_rise_ps = $edge_rise"
  echo "edge_fall_ps = $edge_fall"
  echo "jitter_node_noise_v = $node_noise"
  echo "jitter_slope_v_per_s = $slope"
  awk 'NR > 1 { if (n == 0 || $2 > hi) hi = $2; if (n == 0 || $2 < lo) lo = $2; n++ } END { printf "supply_ripple_mv = %.3f\n", (hi - lo) * 1e3 }' supply.txt
  echo "blocks_cpu_s = $blocks_cpu"
  cd "$blocks_run"
}

# The lane and model benches at one corner and rate run the same block stage.
# The first to come measures it, under a lock, and keeps it in build/blocks/KEY;
# a later one copies it. KEY is a hash of all that the stage reads: the cells
# and header of the run (less the cells' title line, which names the bench),
# the corner's settings, the rate, the stand-ins, the benches and circuits
# folders and lanemeas. A kept stage is used only if its manifest checks. The
# copy prints the stage's figures with blocks_cpu_s = 0 and blocks_shared = 1.
shared_blocks() {
  local out=$1 key store entry fresh status
  blocks_cpu=0
  key=$( { tail -n +2 cells.inc
           cat header.spice
           env | grep '^SIGNOFF_' | grep -vE '^SIGNOFF_(DIR|HEADER|NETLIST)=' | LC_ALL=C sort
           echo "rate=${rate:-16e9} standin=${LANE_STANDIN:-}"
           find "$root/benches" "$root/circuits" -type f | LC_ALL=C sort | xargs sha256sum
           sha256sum < "$meas"
         } | sha256sum | cut -c1-20)
  store=$root/build/blocks
  entry=$store/$key
  mkdir -p "$store"
  exec {lock}> "$store/$key.lock"
  flock "$lock"
  if [ -f "$entry/manifest" ] && (cd "$entry" && sha256sum --quiet -c manifest > /dev/null 2>&1); then
    echo "block stage from $entry" >&2
    blocks_run=$(pwd)
    mkdir -p blocks "$out"
    cp -r "$entry/blocks/." blocks/
    cp -r "$entry/params/." "$out/"
    cat "$entry/err.txt" >&2
    sed 's/^blocks_cpu_s = .*/blocks_cpu_s = 0/' "$entry/out.txt"
    echo "blocks_shared = 1"
  else
    blocks_run=$(pwd)
    # in a subshell whose errors stop it, and whose stderr goes into the entry
    set +e
    ( set -e; measure_blocks "$out" ) > blocks_out.txt 2> blocks_err.txt
    status=$?
    set -e
    cat blocks_err.txt >&2
    [ "$status" -eq 0 ] || { echo "the block stage failed" >&2; exit 1; }
    cat blocks_out.txt
    blocks_cpu=$(awk '$1 == "blocks_cpu_s" { print $3 }' blocks_out.txt)
    echo "blocks_shared = 0"
    fresh=$store/$key.new.$$
    rm -rf "$fresh" "$entry"
    mkdir -p "$fresh"
    cp -r blocks "$fresh/blocks"
    cp -r "$out" "$fresh/params"
    cp blocks_out.txt "$fresh/out.txt"
    cp blocks_err.txt "$fresh/err.txt"
    (cd "$fresh" && find . -type f ! -name manifest | LC_ALL=C sort | xargs sha256sum > manifest)
    mv "$fresh" "$entry"
  fi
  flock -u "$lock"
  exec {lock}>&-
}
