#!/usr/bin/env bash
# Sampling instants of the four slicers found through interpolator, buffer and slicer,
# against the clock table of the block decks.
set -euo pipefail

source benches/common.sh
enter_run_folder
source "$root/benches/blocks.sh"

shared_blocks params
stage_cpu=$blocks_cpu
params=$(pwd)/params

# data codes, with the edge interpolator 16 codes on as in the lane
data_codes="0 21 42"
tests=16
window=8
settle_first=1000
settle=250
amplitude=$blocks_aperture_step

common=$(block_value blocks/noise.log la_common)
threshold=$(awk '$1 == 0 { print $2 / 1e3 }' "$params/trim.txt")
[ -n "$threshold" ] || { echo "no threshold at trim code 0" >&2; exit 1; }

# predicted instants of every slicer at every code, from the clock table
predicted() {
  local code=$1 slicer=$2 row column
  case $slicer in
    0) row=$code; column=2 ;;
    1) row=$code; column=3 ;;
    2) row=$(((code + 16) % 64)); column=4 ;;
    3) row=$(((code + 16) % 64)); column=5 ;;
  esac
  awk -v r="$row" -v c="$column" 'NR > 1 && $1 == r { print $c; found = 1 } END { exit !found }' "$params/clock.txt" \
    || { echo "no row $row in clock.txt" >&2; exit 1; }
}

# search windows, "segment slicer low high" in ps about the prediction
: > windows.txt
segments=$(wc -w <<< "$data_codes")
for ((segment = 0; segment < segments; segment++)); do
  for slicer in 0 1 2 3; do echo "$segment $slicer -$window $window" >> windows.txt; done
done

mkdir -p direct
cp .spiceinit direct/
cd direct
direct_cpu=0

for round in 1; do
  # plan of one transient: segment starts, and for each test cycle the step of every slicer
  : > plan.txt
  schedule_d="" schedule_e=""
  start=0
  segment=0
  for code in $data_codes; do
    schedule_d="$schedule_d $(awk -v s="$start" 'BEGIN { printf "%.6e", s * 1e-12 }') $code"
    schedule_e="$schedule_e $(awk -v s="$start" 'BEGIN { printf "%.6e", s * 1e-12 }') $(((code + 16) % 64))"
    first=$((segment == 0 ? settle_first : start + settle))
    for slicer in 0 1 2 3; do
      table=$(predicted "$code" "$slicer")
      read -r low high < <(awk -v g="$segment" -v s="$slicer" '$1 == g && $2 == s { print $3, $4 }' ../windows.txt)
      awk -v g="$segment" -v s="$slicer" -v c="$code" -v p="$table" -v f="$first" -v n="$tests" -v lo="$low" -v hi="$high" 'BEGIN {
        for (j = 0; j < n; j++) {
          base = f + j * 125
          at = base + ((p - base) % 125 + 125) % 125
          x = lo + (j + 1) * (hi - lo) / (n + 1)
          printf "%d %d %d %.4f %.6f %.4f %.4f\n", g, s, c, p, x, at + x, at + 85
        }
      }' >> plan.txt
    done
    start=$((first + tests * 125 + 125))
    segment=$((segment + 1))
  done
  stop=$(awk -v s="$start" 'BEGIN { printf "%.4e", s * 1e-12 }')

  # data pulses, 10 ps edges centred on each step time, high for 50 ps
  sources=$(for slicer in 0 1 2 3; do
    awk -v s="$slicer" -v m="$common" -v t="$threshold" -v a="$amplitude" '
      $2 == s { step[++n] = $6 }
      END {
        low = t - a / 2; high = t + a / 2
        lp = sprintf("%.6f", m + low / 2); hp = sprintf("%.6f", m + high / 2)
        ln = sprintf("%.6f", m - low / 2); hn = sprintf("%.6f", m - high / 2)
        p = "0 " lp; q = "0 " ln
        for (i = 1; i <= n; i++) {
          x = step[i]
          p = p sprintf(" %.4fp %s %.4fp %s %.4fp %s %.4fp %s", x - 5, lp, x + 5, hp, x + 45, hp, x + 55, lp)
          q = q sprintf(" %.4fp %s %.4fp %s %.4fp %s %.4fp %s", x - 5, ln, x + 5, hn, x + 45, hn, x + 55, ln)
        }
        printf "Vdata_p%d data_p%d 0 PWL(%s)\nVdata_n%d data_n%d 0 PWL(%s)\n", s, s, p, s, s, q
      }' plan.txt
  done)

  { block_header "sampling instants through the clock path, round $round"
    cat <<NET
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias
$(bench_clocks)
$(select_sources seld "$schedule_d")
$(select_sources sele "$schedule_e")
$(clock_path none)
$sources
Vtrim trim 0 0
Xslice0 data_p0 data_n0 clk_d trim trim trim trim trim trim q0 qb0 vbs_la vdd 0 slicer
Xslice1 data_p1 data_n1 clk_db trim trim trim trim trim trim q1 qb1 vbs_la vdd 0 slicer
Xslice2 data_p2 data_n2 clk_e trim trim trim trim trim trim q2 qb2 vbs_la vdd 0 slicer
Xslice3 data_p3 data_n3 clk_eb trim trim trim trim trim trim q3 qb3 vbs_la vdd 0 slicer
Cq0 q0 0 1f
Cq1 q1 0 1f
Cq2 q2 0 1f
Cq3 q3 0 1f

.options klu
.control
tran 1p $stop 0 1p
let tlast = time[length(time) - 1]
echo "reached = \$&tlast $stop"
set wr_singlescale
set wr_vecnames
wrdata decisions.txt v(q0) v(q1) v(q2) v(q3)
.endc
.end
NET
  } > round$round.sp
  blocks_cpu=0
  block_run round$round.sp 1
  direct_cpu=$(awk -v a="$direct_cpu" -v b="$blocks_cpu" 'BEGIN { printf "%.1f", a + b }')

  # decisions at each readout, and the narrowed windows
  awk -v half="$half" '
    FNR == NR { g[NR] = $1; s[NR] = $2; x[NR] = $5; read[NR] = $7; n = NR; next }
    FNR == 1 { next }
    { t = $1 * 1e12
      for (i = 1; i <= n; i++) if (!(i in d) && t >= read[i]) d[i] = ($(s[i] + 2) > half) }
    END {
      for (i = 1; i <= n; i++) if (!(i in d)) { print "no decision for test " i > "/dev/stderr"; exit 1 }
      for (i = 1; i <= n; i++) print g[i], s[i], x[i], d[i]
    }' plan.txt decisions.txt > results$round.txt || { echo "decisions missing" >&2; exit 1; }
  awk '
    FNR == NR { low[$1, $2] = $3; high[$1, $2] = $4; next }
    { key = $1 SUBSEP $2; k = ++count[key]; x[key, k] = $3; d[key, k] = $4 }
    END {
      bad = 0
      for (key in count) {
        split(key, part, SUBSEP)
        last_one = 0; first_zero = 0; flips = 0
        for (k = 1; k <= count[key]; k++) {
          if (d[key, k] && !first_zero) last_one = k
          if (!d[key, k] && !first_zero) first_zero = k
          if (k > 1 && d[key, k] != d[key, k - 1]) flips++
        }
        if (flips > 1) printf "segment %s slicer %s: %d decision changes\n", part[1], part[2], flips > "/dev/stderr"
        if (!last_one || !first_zero) { printf "segment %s slicer %s: sampling instant outside the search window\n", part[1], part[2] > "/dev/stderr"; bad = 1 }
        lo = last_one ? x[key, last_one] : low[key]
        hi = first_zero ? x[key, first_zero] : high[key]
        print part[1], part[2], lo, hi
      }
      exit bad
    }' ../windows.txt results$round.txt | sort -n -k1,1 -k2,2 > windows$round.txt \
    || { echo "sampling search failed in round $round" >&2; exit 1; }
  cp windows$round.txt ../windows.txt
done
cd ..

# report against the clock table
names=(d0 d1 e0 e1)
worst=0
segment=0
for code in $data_codes; do
  for slicer in 0 1 2 3; do
    table=$(predicted "$code" "$slicer")
    [ "$slicer" -lt 2 ] && shown=$code || shown=$(((code + 16) % 64))
    read -r offset < <(awk -v g="$segment" -v s="$slicer" '$1 == g && $2 == s { printf "%.4f\n", ($3 + $4) / 2 }' windows.txt)
    [ -n "$offset" ] || { echo "no result for code $code slicer $slicer" >&2; exit 1; }
    awk -v n="${names[$slicer]}" -v c="$shown" -v t="$table" -v o="$offset" 'BEGIN {
      d = t + o; d -= 125 * int(d / 125); if (d < 0) d += 125
      printf "direct_%s_code%d_ps = %.3f\ntable_%s_code%d_ps = %.3f\n", n, c, d, n, c, t }'
    worst=$(awk -v w="$worst" -v o="$offset" 'BEGIN { if (o < 0) o = -o; print (o > w) ? o : w }')
  done
  segment=$((segment + 1))
done

awk -v w="$worst" 'BEGIN { printf "sampling_error_ps = %.3f\n", w }'
grep -v '^corner' "$params/figures.txt" | awk '$2 == "=" { print "model_" $1 " = " $3 }'
echo "stage_cpu_s = $stage_cpu"
echo "direct_cpu_s = $direct_cpu"
awk -v a="$stage_cpu" -v b="$direct_cpu" 'BEGIN { printf "cpu_s = %.1f\n", a + b }'
