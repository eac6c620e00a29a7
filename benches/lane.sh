#!/usr/bin/env bash
# Block parameters and the lane model at one corner. As bench model it measures the
# clock path's mismatch and estimates the jitter tolerance with it; as bench lane it
# trains the lane on the model with matched clocks under the deck's conditions, runs
# the whole transistor deck on the codes and trims that the logic found, and feeds
# the deck's outputs back through the logic. Bench lane20 runs it as bench lane at
# 20 Gb/s, with the block stage and the deck on 10 GHz clocks.
set -euo pipefail

bench=${1:-}
rate=${2:-16e9}
case $bench in lane|model) ;; *) echo "usage: lane.sh lane [RATE] | model" >&2; exit 1 ;; esac
[ "$bench" = lane ] || [ "$rate" = 16e9 ] || { echo "the model bench runs at 16e9 only" >&2; exit 1; }
awk -v r="$rate" 'BEGIN { exit !(r + 0 >= 8e9 && r + 0 <= 24e9) }' || { echo "rate $rate out of range" >&2; exit 1; }
source benches/common.sh
source benches/blocks.sh
source benches/clock_mismatch.sh
model=$root/build/bin/lanemodel
[ -x "$model" ] || { echo "lanemodel missing (make model)" >&2; exit 1; }

# the supply ring is within 2 mV of its steady ripple and the clock buffers
# within 0.3 ps of their steady phase by 4 ns, and the offset loop starts settled
ui=$(awk -v r="$rate" 'BEGIN { printf "%.6e", 1 / r }')
pattern_start=1e-9
window_start=4e-9
window_bits=256
latency=1.5e-9
read -r window_stop tstop bits_from bits_to pattern_bits < <(awk -v u="$ui" -v w="$window_start" \
    -v n="$window_bits" -v l="$latency" -v p="$pattern_start" 'BEGIN {
  stop = w + n * u
  t = stop + l + 0.5e-9
  printf "%.6e %.6e %.6e %.6e %d\n", stop, t, w + l, t, int((t - p) / u) + 8 }')

enter_run_folder
shared_blocks params

if [ "$bench" = model ]; then
  measure_clock_mismatch params
  "$model" jtol --params params --margin-gaps "$root/model/margin_gaps.txt"
  exit 0
fi

# training run under the deck's conditions
"$model" train --params params --rate "$rate" --eye-from "$window_start" --eye-bits "$window_bits" \
  --eye-file model_eye.txt --trace-file trace.txt --bathtub-file bathtub.txt > train.txt
cat train.txt
trained() {
  awk -v n="$1" '$1 == n && $2 == "=" && $3 ~ /^-?[0-9]+$/ { print $3; found = 1 } END { exit !found }' train.txt \
    || { echo "the training run printed no $1" >&2; exit 1; }
}
data_code=$(trained data_code)
trim_d0=$(trained trim_d0)
trim_d1=$(trained trim_d1)
trim_e0=$(trained trim_e0)
trim_e1=$(trained trim_e1)

"$meas" prbs --rate "$rate" --bits "$pattern_bits" --start "$pattern_start" --rise 10e-12 --node pat > pattern.inc

lane_controls "$data_code" "$trim_d0" "$trim_d1" "$trim_e0" "$trim_e1" > controls.inc
probes="v(ck2)"
for q in $lane_outputs; do probes="$probes v($q)"; done

cat > lane.sp <<DECK
$(lane_netlist "tulip-lock lane at $SIGNOFF_CORNER, PRBS7 at $rate b/s, aggressor on" cells.inc)

.options klu
.control
tran 1p $tstop 0 1p
let tlast = time[length(time) - 1]
echo "tlast = \$&tlast"
meas tran tsample when v(xlane.clk_d)=$half rise=1 from=$window_start
echo "tsample = \$&tsample"
set wr_singlescale
set wr_vecnames
wrdata lane.txt $probes v(xlane.slp) v(xlane.sln) v(xlane.xla.lpp) v(xlane.xla.lpn) v(xlane.clk_d) v(xlane.clk_db) v(vlane) i(vmeas)
.endc
.end
DECK

run_ngspice lane.sp lane.log "$tstop"
tsample=$(awk '/^tsample = / && $3 ~ /^[-+0-9.eE]+$/ { print $3 }' lane.log)
[ -n "$tsample" ] || { echo "no data clock edge in the window" >&2; exit 1; }

# bits at the demultiplexer outputs, serial order of the word
"$meas" bits --file lane.txt --clock "v(ck2)" --vth "$half" \
  --from "$bits_from" --to "$bits_to" \
  --columns "v(d0q0),v(d1q0),v(d0q1),v(d1q1),v(d0q2),v(d1q2),v(d0q3),v(d1q3)"

# margins from the slicer's own sampling instant, the clock crossing plus its aperture
aperture_ps=$(awk '$1 == "aperture_ps" && $2 == "=" { print $3; found = 1 } END { exit !found }' params/figures.txt) \
  || { echo "no aperture_ps in params/figures.txt" >&2; exit 1; }
sample=$(awk -v t="$tsample" -v a="$aperture_ps" 'BEGIN { printf "%.6e", t + a * 1e-12 }')
deck_eye=$("$meas" eye --file lane.txt --p "v(xlane.slp)" --n "v(xlane.sln)" --rate "$rate" \
  --from "$window_start" --to "$window_stop" --sample "$sample" --fold eye.txt)
echo "$deck_eye"

"$meas" energy --file lane.txt --v "v(vlane)" --i "i(vmeas)" --from "$window_start" --to "$window_stop" --rate "$rate"

ratio=$(offset_loop_ratio)
"$meas" drift --file lane.txt --p "v(xlane.xla.lpp)" --n "v(xlane.xla.lpn)" \
  --at "$window_start" --at "$window_stop" --ratio "$ratio"

awk -v t="$sample" -v w="$window_start" -v u="$ui" 'BEGIN { x = (t - w) / u; printf "sample_phase_ps = %.3f\n", (x - int(x)) * u * 1e12 }'

# model eye of the training run, folded the same way
model_eye=$("$meas" eye --file model_eye.txt --p "v(slp)" --n "v(sln)" --rate "$rate" --from "$window_start" --to "$window_stop")
figure() { awk -v n="$2" '$1 == n && $2 == "=" { print $3; found = 1 } END { exit !found }' <<< "$1" \
  || { echo "no $2 in $3" >&2; exit 1; }; }
deck_height=$(figure "$deck_eye" eye_height_mv "the deck's eye")
model_height=$(figure "$model_eye" eye_height_mv "the model's eye")
echo "model_eye_folded_mv = $model_height"
awk -v d="$deck_height" -v m="$model_height" 'BEGIN {
  if (d <= 0) { print "deck eye closed" > "/dev/stderr"; exit 1 }
  printf "eye_agreement_pct = %.3f\n", 100 * (m > d ? m - d : d - m) / d }'

# the model's replayed die supply against the deck's
"$meas" supply --file lane.txt --v "v(vlane)" --model model_eye.txt --model-v "v(vdie)" \
  --from "$window_start" --to "$window_stop"

# each data slicer on its own clock's crossings plus the aperture, against the model's own instants
deck_slicers=$("$meas" slicers --file lane.txt --p "v(xlane.slp)" --n "v(xlane.sln)" \
  --clock "d0=v(xlane.clk_d)" --clock "d1=v(xlane.clk_db)" --vth "$half" --aperture "${aperture_ps}p" \
  --rate "$rate" --from "$window_start" --to "$window_stop" --model train.txt)
echo "$deck_slicers" | tee margins.txt

# the deck's outputs through the logic at the applied codes
replay=$("$model" replay --file lane.txt --vth "$half" --from "$bits_from" --to "$bits_to" \
  --data-code "$data_code" --trims "$trim_d0,$trim_d1,$trim_e0,$trim_e1")
echo "$replay"
deck_votes=$(figure "$replay" replay_early_late "the replay")
model_votes=$(figure "$(cat train.txt)" model_early_late "the training run")
awk -v d="$deck_votes" -v m="$model_votes" 'BEGIN { s = d > 0 ? 1 : d < 0 ? -1 : 0; t = m > 0 ? 1 : m < 0 ? -1 : 0
  printf "early_late_agree = %d\n", s == t }'

echo "data_code = $data_code"
echo "cpu_s = $cpu"
awk -v c="$cpu" -v t="$tstop" -v r="$rate" 'BEGIN { printf "cpu_s_per_bit = %.3f\n", c / (t * r) }'
python3 "$root/tools/devices.py" lane "$root"/circuits/*.sp
