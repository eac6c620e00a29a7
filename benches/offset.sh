#!/usr/bin/env bash
# Slicer offset under threshold mismatch at one corner, before and after the logic's trim search.
set -euo pipefail

source benches/common.sh
model=$root/build/bin/lanemodel
[ -x "$model" ] || { echo "lanemodel missing (make model)" >&2; exit 1; }

# about 135 CPU s a seed, so four fit in 600 s a corner
sigma=0.015
seeds="1 2 3 4"
common=0.5
only='^n(in3[pn]|tail3|neutral[pn]|dummy[pn]|taildummy)$'
slicers=(d0 e0 d1 e1)

# One slicer decides a run, on a clock edge that starts at first_clock, and is read
# read_delay later, 2.5 ps before its clock starts to fall. A neighbour deciding 31.25 ps
# before it, as in the lane, moves its flip by up to about 1 mV with the neighbour's
# decision and latch state, so the others are held in reset.
first_clock=0
read_delay=60
undecided_v=0.05

# searches: the flip within a resolution at the slicer input, the first probes from
# guesses that only set the cost, the hysteresis guess from the last slicer measured
trimmed_resolution_mv=0.25
untrimmed_resolution_mv=0.5
step_guess_mv=1.5
trimmed_guess_mv=1.5
hysteresis_guess_mv=1.2
gain_probe=1e-3
expansion_limit=10
probe_limit=40

enter_run_folder
cpu_total=0
level_of() { [ "$1" -eq 1 ] && echo "$SIGNOFF_VDD" || echo 0; }

# mismatched copies of the bias, the LA and the four slicers; slicer k of seed s draws from
# seed 10 s + 1 + k, the bias, every device of it, from seed 10 s + 5
mismatch_cells() {
  local seed=$1 k
  "$meas" mismatch --netlist cells.inc --cell bias --name mismatch_bias --seed $((10 * seed + 5)) --sigma "$sigma"
  "$meas" mismatch --netlist cells.inc --cell la --name mismatch_la --seed $((10 * seed)) --sigma "$sigma" --only "$only"
  for k in 0 1 2 3; do
    "$meas" mismatch --netlist cells.inc --cell slicer --name "mismatch_${slicers[$k]}" --seed $((10 * seed + 1 + k)) --sigma "$sigma"
  done
}

base_deck() {
  local seed=$1 k b name
  echo "* slicer offset at $SIGNOFF_CORNER, seed $seed"
  echo ".include $SIGNOFF_HEADER"
  echo ".include cells.inc"
  echo ".include mismatch$seed.inc"
  cat <<NET

Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 {1meg*res_scale}
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 mismatch_bias

* the tia's output common mode through 100 Ohm a side
Vcommon middle 0 $common
Ep drive_p middle level 0 0.5
En drive_n middle level 0 -0.5
Rp drive_p lainp {100*res_scale}
Rn drive_n lainn {100*res_scale}
Xla lainp lainn slp sln cal_en vbn_la vbs_la vdd 0 mismatch_la
Rcal ccal cal_en {1k*res_scale}
NET
  echo
  echo "* slicers, clocks through 100 Ohm, trims through 1 kOhm"
  for k in 0 1 2 3; do
    name=${slicers[$k]}
    echo "Xs$name slp sln clk_$name tr${name}_5 tr${name}_4 tr${name}_3 tr${name}_2 tr${name}_1 tr${name}_0 s$name s${name}b vbs_la vdd 0 mismatch_$name"
    echo "Cs$name s$name 0 {1f*cap_scale}"
    echo "Rclk_$name cclk_$name clk_$name {100*res_scale}"
    for b in 0 1 2 3 4 5; do
      echo "Rtr${name}_$b ctr${name}_$b tr${name}_$b {1k*res_scale}"
    done
  done
}

# node voltages of an operating point as "name value", internal device nodes left out
node_table() {
  awk '$2 == "=" && $1 !~ /#/ && $3 ~ /^[-+0-9.eE]+$/ { print $1, $3 }' "$1"
}

# .nodeset lines for codes "c0 c1 c2 c3" (a sign and a magnitude each, -0 allowed),
# each trim cell's nodes from the reference point with the same bit and sign
nodesets() {
  local mode=$1 codes=$2
  awk -v mode="$mode" -v codes="$codes" '
    BEGIN {
      split("d0 e0 d1 e1", name, " "); split(codes, code, " ")
      for (k = 1; k <= 4; k++) {
        sign[name[k]] = substr(code[k], 1, 1) == "-"
        magnitude[name[k]] = code[k] < 0 ? -code[k] : code[k] + 0
      }
    }
    FNR == 1 { file = FILENAME; sub(/.*ref_/, "", file); sub(/\.nodes$/, "", file) }
    { value[file, $1] = $2; if (file == mode) order[++count] = $1 }
    END {
      for (i = 1; i <= count; i++) {
        node = order[i]; from = mode
        if (match(node, /^xs(d0|e0|d1|e1)\.(bitb|gatepos|gateneg)[0-4]$/) || match(node, /^c?tr(d0|e0|d1|e1)_[0-4]$/)) {
          slicer = node; sub(/^(xs|ctr|tr)/, "", slicer); slicer = substr(slicer, 1, 2)
          bit = substr(node, length(node), 1)
          from = int(magnitude[slicer] / 2 ^ bit) % 2 "" sign[slicer]
        } else if (match(node, /^xs(d0|e0|d1|e1)\.v(pos|neg)$/) || match(node, /^c?tr(d0|e0|d1|e1)_5$/)) {
          slicer = node; sub(/^(xs|ctr|tr)/, "", slicer); slicer = substr(slicer, 1, 2)
          from = "0" sign[slicer]
        } else if (node ~ /^s(d0|e0|d1|e1)b?$/ || node ~ /^xla\.lp[pn]$/)
          continue
        if ((from, node) in value) printf ".nodeset v(%s)=%s\n", node, value[from, node]
      }
    }' ref_00.nodes ref_10.nodes ref_11.nodes ref_01.nodes ref_cal.nodes
}

# one ngspice run: NAME KIND(op|tran) SEED X CAL CODES STATE SLICER, with CODES four
# signed trims (-0 allowed), STATE the decision (1 or 0) that the latch of the clocked
# slicer holds before it decides, and SLICER its index or - for none
run_deck() {
  local name=$1 kind=$2 seed=$3 x=$4 cal=$5 codes=($6) state=$7 clocked=$8
  local k b slicer code magnitude sign held stop=2 read=""
  if [ "$clocked" != - ]; then
    read=$(awk -v s="$first_clock" -v d="$read_delay" 'BEGIN { print s + d }')
    stop=$(awk -v r="$read" 'BEGIN { print r + 1 }')
  fi
  {
    echo "* $name"
    echo ".include base$seed.sp"
    echo "Vlevel level 0 $x"
    echo "Vcal ccal 0 $(level_of "$cal")"
    for k in 0 1 2 3; do
      slicer=${slicers[$k]} code=${codes[$k]}
      magnitude=${code#-} sign=0
      [ "${code:0:1}" = - ] && sign=1
      echo "Vtr${slicer}_5 ctr${slicer}_5 0 $(level_of $sign)"
      for ((b = 0; b < 5; b++)); do
        echo "Vtr${slicer}_$b ctr${slicer}_$b 0 $(level_of $(( (magnitude >> b) & 1 )))"
      done
      held=1
      if [ "$k" = "$clocked" ]; then
        echo "Vclk_$slicer cclk_$slicer 0 PULSE(0 {vdd} ${first_clock}p 15p 15p 47.5p 125p)"
        held=$state
      else
        echo "Vclk_$slicer cclk_$slicer 0 0"
      fi
      if [ "$held" = 1 ]; then
        echo ".ic v(s$slicer)=$SIGNOFF_VDD v(s${slicer}b)=0"
      else
        echo ".ic v(s$slicer)=0 v(s${slicer}b)=$SIGNOFF_VDD"
      fi
    done
    [ "$cal" = 0 ] && [ -n "${lowpass_p:-}" ] && echo ".ic v(xla.lpp)=$lowpass_p v(xla.lpn)=$lowpass_n"
    [ -f ref_cal.nodes ] && nodesets "$([ "$cal" = 1 ] && echo cal || echo 00)" "${codes[*]}"
    echo ".control"
    if [ "$kind" = op ]; then
      echo "op"
      echo "print all > $name.nodes"
      echo "let level = v(slp) - v(sln)"
      echo "let lowpass_p = v(xla.lpp)"
      echo "let lowpass_n = v(xla.lpn)"
      echo 'echo "lowpass_p = $&lowpass_p"'
      echo 'echo "lowpass_n = $&lowpass_n"'
    else
      echo "tran 1p ${stop}p 0 1p"
      echo "let tlast = time[length(time) - 1]"
      echo "echo \"reached = \$&tlast ${stop}e-12\""
      echo "let level = v(slp)[0] - v(sln)[0]"
      if [ -n "$read" ]; then
        echo "let difference = v(xs${slicers[$clocked]}.out) - v(xs${slicers[$clocked]}.outb)"
        echo "meas tran decision find difference at=${read}p"
      fi
    fi
    echo 'echo "level = $&level"'
    echo ".endc"
    echo ".end"
  } > "$name.sp"

  /usr/bin/time -o "$name.cpu" -f "%U %S" ngspice -b "$name.sp" > "$name.log" 2>&1 \
    || { tail -20 "$name.log" >&2; echo "ngspice failed on $name.sp" >&2; exit 1; }
  cpu_total=$(awk -v a="$cpu_total" 'NF == 2 { printf "%.2f", a + $1 + $2 }' "$name.cpu")
  echo "$name $(cat "$name.cpu")" >> cpu.txt
  if [ "$kind" = tran ]; then
    awk '$1 == "reached" { n++; if ($3 >= $4 * 0.9999) good++ } END { exit !(n == 1 && good == 1) }' "$name.log" \
      || { echo "transient of $name.sp stopped early" >&2; exit 1; }
    [ -z "$read" ] || log_value "$name.log" decision > /dev/null
  fi
}

# one "name = number" of a log, or stop
log_value() {
  local value
  value=$(awk -v n="$2" '$1 == n && $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { v = $3 } END { print v }' "$1")
  [ -n "$value" ] || { echo "no $2 in $1" >&2; exit 1; }
  echo "$value"
}

# offset binary 0..63 to a signed trim, 0 clamped to -31 as the logic does
sign_magnitude() {
  local u=$1
  if [ "$u" -ge 32 ]; then echo $((u - 32)); elif [ "$u" -eq 0 ]; then echo -31; else echo "-$((32 - u))"; fi
}

# the flip of one slicer at one trim and one preceding decision, into the variable flip:
# a probe at the guess, steps of width, doubling, away from it until the decision
# changes, then bisection until the two sides lie within the resolution
find_flip() {
  local seed=$1 k=$2 code=$3 state=$4 guess=$5 width=$6 resolution=$7
  local codes=(0 0 0 0) x level decision low_x="" low_y="" high_x="" high_y="" expansions=0 probes=0
  codes[k]=$code
  x=$(awk -v y="$guess" -v z="$zero_level" -v g="$gain" 'BEGIN { printf "%.9e", (y / 1e3 - z) / g }')
  while :; do
    probes=$((probes + 1))
    [ "$probes" -le "$probe_limit" ] || { echo "seed $seed slicer ${slicers[$k]}: no flip in $probe_limit probes" >&2; exit 1; }
    run_deck probe tran "$seed" "$x" 0 "${codes[*]}" "$state" "$k"
    level=$(awk -v v="$(log_value probe.log level)" 'BEGIN { printf "%.5f", v * 1e3 }')
    decision=$(log_value probe.log decision)
    if awk -v d="$decision" -v u="$undecided_v" 'BEGIN { exit !(d < u && d > -u) }'; then
      flip=$level
      metastable=$((metastable + 1))
      break
    fi
    if awk -v d="$decision" 'BEGIN { exit !(d > 0) }'; then high_x=$x high_y=$level; else low_x=$x low_y=$level; fi
    if [ -n "$low_x" ] && [ -n "$high_x" ]; then
      if awk -v a="$low_y" -v b="$high_y" -v r="$resolution" 'BEGIN { exit !(b - a <= r) }'; then
        flip=$(awk -v a="$low_y" -v b="$high_y" 'BEGIN { printf "%.5f", (a + b) / 2 }')
        break
      fi
      x=$(awk -v a="$low_x" -v b="$high_x" 'BEGIN { printf "%.9e", (a + b) / 2 }')
    else
      [ "$expansions" -lt "$expansion_limit" ] || { echo "seed $seed slicer ${slicers[$k]}: no flip within $expansion_limit steps" >&2; exit 1; }
      x=$(awk -v l="$low_x" -v h="$high_x" -v w="$width" -v e="$expansions" -v g="$gain" \
        'BEGIN { s = w * 2 ^ e / 1e3 / g; printf "%.9e", l != "" ? l + s : h - s }')
      expansions=$((expansions + 1))
    fi
  done
  probe_total=$((probe_total + probes))
}

measure_seed() {
  local seed=$1 k bit decision code vd zero_trimmed
  mismatch_cells "$seed" > "mismatch$seed.inc"
  base_deck "$seed" > "base$seed.sp"

  # the offset loop settled at zero input, then held there by .ic while the input moves
  # (.ic acts on a transient's operating point only); the LA gain; the dummy pair's output
  lowpass_p="" lowpass_n=""
  run_deck settled op "$seed" 0 0 "0 0 0 0" 1 -
  lowpass_p=$(log_value settled.log lowpass_p)
  lowpass_n=$(log_value settled.log lowpass_n)
  run_deck zero tran "$seed" 0 0 "0 0 0 0" 1 -
  zero_level=$(log_value zero.log level)
  run_deck gain tran "$seed" "$gain_probe" 0 "0 0 0 0" 1 -
  gain=$(awk -v a="$(log_value gain.log level)" -v z="$zero_level" -v x="$gain_probe" 'BEGIN { printf "%.6e", (a - z) / x }')
  awk -v g="$gain" 'BEGIN { exit !(g > 1) }' || { echo "seed $seed: LA gain $gain" >&2; exit 1; }
  run_deck dummy op "$seed" 0 1 "0 0 0 0" 1 -
  vd=$(awk -v v="$(log_value dummy.log level)" 'BEGIN { printf "%.4f", v * 1e3 }')

  # The logic's search with cal_en high. The transient is noiseless and a slicer's only
  # memory is its latch, which makes a one after a one the harder decision, so with a
  # static input a dwell holds a strict majority of ones exactly when the decision after
  # a one is a one. One decision a trial, after a one, stands for the whole dwell.
  local result=(0 0 0 0) codes
  for ((bit = 5; bit >= 0; bit--)); do
    for k in 0 1 2 3; do
      codes=(0 0 0 0)
      codes[k]=$(sign_magnitude $(( result[k] | (1 << bit) )))
      run_deck trial tran "$seed" 0 1 "${codes[*]}" 1 "$k"
      decision=$(log_value trial.log decision)
      awk -v d="$decision" -v u="$undecided_v" 'BEGIN { exit !(d < u && d > -u) }' && search_undecided=$((search_undecided + 1))
      awk -v d="$decision" 'BEGIN { exit !(d > 0) }' && result[k]=$(( result[k] | (1 << bit) ))
    done
  done

  # flips after a one and after a zero, at the trim found and at code 0
  local one_trimmed one_untrimmed
  for k in 0 1 2 3; do
    code=$(sign_magnitude "${result[k]}")
    [ "${result[k]}" -le 1 ] || [ "${result[k]}" -eq 63 ] && range_end=$((range_end + 1))
    find_flip "$seed" "$k" "$code" 1 "$(awk -v v="$vd" -v g="$trimmed_guess_mv" 'BEGIN { print v - g }')" 1 "$trimmed_resolution_mv"
    one_trimmed=$flip
    find_flip "$seed" "$k" "$code" 0 "$(awk -v f="$one_trimmed" -v h="$hysteresis_guess_mv" 'BEGIN { print f - h }')" 0.5 "$trimmed_resolution_mv"
    zero_trimmed=$flip
    hysteresis_guess_mv=$(awk -v a="$one_trimmed" -v b="$zero_trimmed" 'BEGIN { printf "%.4f", a - b }')
    find_flip "$seed" "$k" 0 1 "$(awk -v v="$vd" -v s="$step_guess_mv" -v c="$code" 'BEGIN { print v - s * c }')" \
      "$(awk -v c="$code" -v s="$step_guess_mv" 'BEGIN { printf "%.4f", 0.2 * s * (c < 0 ? -c : c) + 1 }')" "$untrimmed_resolution_mv"
    one_untrimmed=$flip
    find_flip "$seed" "$k" 0 0 "$(awk -v f="$one_untrimmed" -v h="$hysteresis_guess_mv" 'BEGIN { print f - h }')" 0.5 "$untrimmed_resolution_mv"

    # offsets from true zero at the LA input, referred to the slicer input
    awk -v seed="$seed" -v slicer="${slicers[$k]}" -v code="$code" -v z="$zero_level" -v vd="$vd" -v gain="$gain" \
        -v a="$one_trimmed" -v b="$zero_trimmed" -v c="$one_untrimmed" -v d="$flip" 'BEGIN {
      z *= 1e3
      printf "%d %s %d %.4f %.4f %.4f %.4f %.4f %.4f %.4f %.3f\n", seed, slicer, code, (a + b) / 2 - z, (c + d) / 2 - z,
        a - b, c - d, a - z, b - z, vd - z, gain }' >> offsets.txt
  done
}

# reference operating points for the nodesets, on the first seed's cells
first=${seeds%% *}
mismatch_cells "$first" > "mismatch$first.inc"
base_deck "$first" > "base$first.sp"
run_deck ref_00 op "$first" 0 0 "0 0 0 0" 1 -
run_deck ref_10 op "$first" 0 0 "31 31 31 31" 1 -
run_deck ref_11 op "$first" 0 0 "-31 -31 -31 -31" 1 -
run_deck ref_01 op "$first" 0 0 "-0 -0 -0 -0" 1 -
run_deck ref_cal op "$first" 0 1 "0 0 0 0" 1 -
for name in ref_00 ref_10 ref_11 ref_01 ref_cal; do
  node_table "$name.nodes" > "$name.tmp" && mv "$name.tmp" "$name.nodes"
  [ "$(wc -l < "$name.nodes")" -gt 100 ] || { echo "$name: operating point too short" >&2; exit 1; }
done

range_end=0 search_undecided=0 metastable=0 probe_total=0
: > offsets.txt
for seed in $seeds; do
  measure_seed "$seed"
done

echo "# seed slicer code trimmed_mv untrimmed_mv hysteresis_trimmed_mv hysteresis_untrimmed_mv after_one_mv after_zero_mv dummy_mv la_gain"
cat offsets.txt
awk -v count="$(wc -w <<< "$seeds")" 'NF != 11 { bad = 1 } END { exit bad || NR != 4 * count }' offsets.txt \
  || { echo "offset table incomplete" >&2; exit 1; }
read -r worst_seed < <(awk '{ u = $5 < 0 ? -$5 : $5; if (NR == 1 || u > worst) { worst = u; seed = $1 } } END { print seed }' offsets.txt)

awk '
  function magnitude(v) { return v < 0 ? -v : v }
  { t = magnitude($4); u = magnitude($5)
    if (t > trimmed) trimmed = t; if (u > untrimmed) untrimmed = u
    e = magnitude($8) > magnitude($9) ? magnitude($8) : magnitude($9); if (e > edge) edge = e
    if (magnitude($10) > dummy) dummy = magnitude($10); if (magnitude($8 - $10) > residual) residual = magnitude($8 - $10)
    if (NR == 1 || $6 < hmin) hmin = $6; if (NR == 1 || $6 > hmax) hmax = $6
    sum += $4; square += $4 * $4; n++ }
  END {
    mean = sum / n; spread = sqrt((square - n * mean * mean) / (n - 1))
    printf "trimmed_mv = %.3f\n", trimmed
    printf "untrimmed_mv = %.3f\n", untrimmed
    printf "trimmed_edge_mv = %.3f\n", edge
    printf "dummy_greatest_mv = %.3f\n", dummy
    printf "trim_residual_greatest_mv = %.3f\n", residual
    printf "hysteresis_least_mv = %.3f\n", hmin
    printf "hysteresis_greatest_mv = %.3f\n", hmax
    printf "trimmed_mean_mv = %.3f\n", mean
    printf "trimmed_sigma_mv = %.3f\n", spread
    printf "trimmed_margin_sigma = %.2f\n", (10 - (mean < 0 ? -mean : mean)) / spread
    printf "slicers = %d\n", n
  }' offsets.txt
echo "seed_count = $(wc -w <<< "$seeds")"
echo "seeds = $seeds"
echo "sigma_one_fin_mv = $(awk -v s="$sigma" 'BEGIN { print s * 1e3 }')"
echo "range_end = $range_end"
echo "search_undecided = $search_undecided"
echo "probes = $probe_total"
echo "probes_metastable = $metastable"
echo "worst_seed = $worst_seed"
awk -v s="$worst_seed" '$1 == s { printf "worst_seed_%s_trimmed_mv = %s\nworst_seed_%s_untrimmed_mv = %s\nworst_seed_%s_code = %s\n", $2, $4, $2, $5, $2, $3 }' offsets.txt

# the logic's own search on the model with the worst seed's offsets before trim, and with
# the same offsets scaled so that the largest is 60 mV, beyond the trim range
mkdir -p model_cases
offsets_of() {
  awk -v s="$worst_seed" -v scale="$1" '$1 == s { printf "set offset_%s_mv = %.4f\n", $2, $5 * scale }' offsets.txt
}
scale=$(awk -v s="$worst_seed" '$1 == s { u = $5 < 0 ? -$5 : $5; if (u > m) m = u } END { printf "%.6f", 60 / m }' offsets.txt)
flag=$(awk -v s="$worst_seed" 'BEGIN { split("d0 d1 e0 e1", order, " "); for (i = 1; i <= 4; i++) bit[order[i]] = 2 ^ (i - 1) }
  $1 == s { u = $5 < 0 ? -$5 : $5; if (u > m) { m = u; b = bit[$2] } } END { print b }' offsets.txt)
{
  echo "# seed $worst_seed at $SIGNOFF_CORNER, offsets before trim at the slicer input"
  offsets_of 1
  for slicer in d0 d1 e0 e1; do echo "show trim_$slicer"; echo "show trimmed_${slicer}_mv"; done
  echo "expect locked = 1"
  echo "expect failed = 0"
  echo "expect range_flags = 0"
} > model_cases/worst_seed.txt
{
  echo "# seed $worst_seed at $SIGNOFF_CORNER, offsets scaled by $scale"
  offsets_of "$scale"
  echo "expect locked = 0"
  echo "expect failed = 1"
  echo "expect fail_reason = calibration_range"
  echo "expect range_flags in $(awk -v f="$flag" 'BEGIN { for (v = 1; v < 16; v++) if (int(v / f) % 2) list = list (list ? "," : "") v; print list }')"
} > model_cases/beyond_range.txt
/usr/bin/time -o model.cpu -f "%U %S" "$model" logic --cases model_cases --work model_work > model.txt 2>&1 \
  || { cat model.txt >&2; echo "the model's logic cases did not run" >&2; exit 1; }
cpu_total=$(awk -v a="$cpu_total" 'NF == 2 { printf "%.2f", a + $1 + $2 }' model.cpu)
cat model.txt
awk '$1 == "case" && $2 == "worst_seed" { for (i = 5; i <= NF; i++) if ($i ~ /^trim/) { split($i, p, "="); printf "model_%s = %s\n", p[1], p[2] } }' model.txt
awk '$1 == "cases" { cases = $3 } $1 == "failures" { failures = $3 } END { exit !(cases == 2 && failures == 0) }' model.txt \
  || { echo "the model's search did not meet its expectations" >&2; exit 1; }

echo "cpu_s = $cpu_total"
