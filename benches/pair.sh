#!/usr/bin/env bash
# Two lanes on one die at one corner. Lane A carries the lane bench's PRBS7 and lane B
# the same sequence at the bit offset and phase that the model finds worst for A. Both
# share the die supply with the aggressor and the bench's clock sources, and B's
# illuminated pad couples into A's shielded pad. Three decks run side by side: the pair,
# lane A alone at the same codes, and the pair with B released from reset in A's window.
set -euo pipefail

rate=16e9
source benches/common.sh
source benches/blocks.sh
model=$root/build/bin/lanemodel
[ -x "$model" ] || { echo "lanemodel missing (make model)" >&2; exit 1; }

# timing as the lane bench's; the step deck runs 1.5 ns longer so that B, released at
# 4.5 ns, still delivers 254 bits from 2.5 ns after its release
ui=6.25e-11
pattern_start=1e-9
window_start=4e-9
window_bits=256
latency=1.5e-9
release=4.5e-9
read -r window_stop tstop step_stop bits_from bits_to step_bits_from pattern_bits < <(awk -v u="$ui" \
    -v w="$window_start" -v n="$window_bits" -v l="$latency" -v p="$pattern_start" -v r="$release" 'BEGIN {
  stop = w + n * u
  t = stop + l + 0.5e-9
  printf "%.6e %.6e %.6e %.6e %.6e %.6e %d\n", stop, t, t + 1.5e-9, w + l, t, r + 2.5e-9, int((t + 1.5e-9 - p) / u) + 8 }')

# pads 50 um square on the top metal, the two of a lane at 100 um and the lanes at
# 250 um, leave 100 um between A's shielded pad and B's illuminated pad
pad_coupling=1.5e-15
coupling_step=10e-6

enter_run_folder
shared_blocks params
figure() { awk -v n="$2" '$1 == n && $2 == "=" { print $3; found = 1 } END { exit !found }' <<< "$1" \
  || { echo "no $2 in $3" >&2; exit 1; }; }

# The decks of this bench take an absolute current tolerance of 0.1 nA, because at ss
# the pair deck's time step collapsed on the branch current of a trim line's source,
# which carries only gate charge.

# pair block stage: pad voltages for a pattern step, and the TIA and slicer input for a
# current step into each pad with the pattern at its mean
mkdir -p pair_blocks
cp .spiceinit pair_blocks/
cd pair_blocks
cp ../blocks/values.inc .
pair_cpu=0
pad_deck() {
  local name=$1 pattern=$2 injection=$3 probes=$4
  cat > "$name.sp" <<DECK
* $name at $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
.include ../cells.inc
.include $root/benches/blocks/levels.inc
.include values.inc
.param pad_coupling=$pad_coupling coupling_step=$coupling_step

Vdd vdd 0 {vdd}
.include $root/benches/blocks/bias.inc
Vpat pat 0 $pattern
.include $root/benches/blocks/front_end.inc
.include $root/benches/blocks/slicer_loads.inc
$injection

.options klu abstol=1e-10
.control
tran 1p 2.6e-9 0 1p
let tlast = time[length(time) - 1]
echo "tlast = \$&tlast"
set wr_singlescale
set wr_vecnames
wrdata $name.txt $probes
.endc
.end
DECK
  run_ngspice "$name.sp" "$name.log" 2.6e-9
  pair_cpu=$(awk -v a="$pair_cpu" -v b="$cpu" 'BEGIN { printf "%.1f", a + b }')
}
mean_level="PWL(0 {pattern_mean} 1 {pattern_mean})"
current_step="PWL(0 0 {t_step} 0 {t_step + 10p} {coupling_step})"
pad_deck pad_step "PWL(0 {pattern_mean} {t_step} {pattern_mean} {t_step + 10p} {pattern_mean + step_delta})" \
  "$(printf '%s\n' 'Cpair_p inp 0 {pad_coupling*cap_scale}' 'Cpair_n inn 0 {pad_coupling*cap_scale}')" "v(inp) v(inn)"
pad_deck coupling_shielded "$mean_level" \
  "$(printf '%s\n' 'Cpair inn 0 {pad_coupling*cap_scale}' "Iinject 0 inn $current_step")" "v(tiap) v(tian) v(slp) v(sln)"
pad_deck coupling_illuminated "$mean_level" \
  "$(printf '%s\n' 'Cpair inp 0 {pad_coupling*cap_scale}' "Iinject 0 inp $current_step")" "v(tiap) v(tian) v(slp) v(sln)"

# die supply under both lanes' currents; B's is A's at code 0, because both take the
# same clocks and B's data adds about 0.1 mA
sed -e 's/\bGlane\b/Glane_b/; s/\blane_current\b/lane_current_b/g; s/\bVlane_current\b/Vlane_current_b/' \
  ../blocks/lane_current.inc > lane_current_b.inc
cp ../blocks/aggressor.inc ../blocks/lane_current.inc .
sed -e 's/^\.include lane_current\.inc$/&\n.include lane_current_b.inc/' "$root/benches/blocks/supply.sp" > supply.sp
grep -q '^.include lane_current_b.inc$' supply.sp || { echo "supply.sp has no lane current include" >&2; exit 1; }
run_ngspice_reached() {
  /usr/bin/time -o "$2.cpu" -f "%U %S" ngspice -b "$1" > "$2" 2>&1 || { tail -20 "$2" >&2; echo "ngspice failed on $1" >&2; exit 1; }
  awk '$1 == "reached" && $3 >= $4 * 0.9999 { ok = 1 } END { exit !ok }' "$2" || { echo "$1 stopped early" >&2; exit 1; }
  pair_cpu=$(awk -v a="$pair_cpu" -v b="$(awk 'NF == 2 { print $1 + $2 }' "$2.cpu")" 'BEGIN { printf "%.1f", a + b }')
}
run_ngspice_reached supply.sp supply.log
block_table supply.txt "time v(vdie)" 10000
for table in pad_step coupling_shielded coupling_illuminated; do
  block_table "$table.txt" "$(head -n 1 "$table.txt" | awk '{ $1 = $1; print }')" 2500
done
head -n 1 pad_step.txt | awk '{ $1 = $1; exit !($0 == "time v(inp) v(inn)") }' || { echo "pad_step.txt header" >&2; exit 1; }
cd ..

rm -rf params_pair
cp -r params params_pair
cp pair_blocks/supply.txt pair_blocks/pad_step.txt pair_blocks/coupling_shielded.txt pair_blocks/coupling_illuminated.txt params_pair/
awk -v c="$pad_coupling" -v s="$coupling_step" 'BEGIN { printf "pad_coupling_f = %.6e\ncoupling_step_a = %.6e\n", c, s }' > params_pair/pair.txt
cap_scale=$(awk '$1 == ".param" { for (i = 2; i <= NF; i++) if ($i ~ /^cap_scale=/) { split($i, p, "="); print p[2] } }' "$SIGNOFF_HEADER")
[ -n "$cap_scale" ] || { echo "no cap_scale in the corner header" >&2; exit 1; }
sed -i "s/^pad_coupling_f = .*/pad_coupling_f = $(awk -v c="$pad_coupling" -v s="$cap_scale" 'BEGIN { printf "%.6e", c * s }')/" params_pair/pair.txt
echo "pad_coupling_ff = $(awk -v c="$pad_coupling" -v s="$cap_scale" 'BEGIN { printf "%.4f", c * s * 1e15 }')"
echo "pair_blocks_cpu_s = $pair_cpu"

# training and the alignment sweep on the model
trained() {
  awk -v n="$2" '$1 == n && $2 == "=" && $3 ~ /^-?[0-9]+$/ { print $3; found = 1 } END { exit !found }' "$1" \
    || { echo "the training run in $1 printed no $2" >&2; exit 1; }
}
codes_of() { echo "$(trained "$1" data_code) $(trained "$1" trim_d0),$(trained "$1" trim_d1),$(trained "$1" trim_e0),$(trained "$1" trim_e1)"; }
window=(--eye-from "$window_start" --eye-bits "$window_bits")

"$model" train --params params_pair "${window[@]}" --neighbour-offset 0 --neighbour-phase 0 --neighbour-pad shielded > train_first.txt
read -r first_code first_trims < <(codes_of train_first.txt)
"$model" pair-sweep --params params_pair "${window[@]}" --apply-code "$first_code" --apply-trims "$first_trims" \
  --sweep-file sweep.txt > sweep_figures.txt
sed 's/^/sweep_/; s/^sweep_sweep_/sweep_/' sweep_figures.txt
offset=$(figure "$(cat sweep_figures.txt)" worst_offset "the sweep")
eighths=$(figure "$(cat sweep_figures.txt)" worst_phase_eighths "the sweep")
phase=$(awk -v k="$eighths" 'BEGIN { printf "%.3f", k / 8 }')

"$model" train --params params_pair "${window[@]}" --neighbour-offset "$offset" --neighbour-phase "$phase" \
  --neighbour-pad shielded --eye-file model_eye_pair.txt > train_a.txt
"$model" train --params params_pair "${window[@]}" --pattern-offset "$offset" --pattern-phase "$phase" \
  --neighbour-offset 0 --neighbour-phase 0 --neighbour-pad illuminated > train_b.txt
read -r code_a trims_a < <(codes_of train_a.txt)
read -r code_b trims_b < <(codes_of train_b.txt)
"$model" train --params params "${window[@]}" --apply-code "$code_a" --apply-trims "$trims_a" \
  --eye-file model_eye_alone.txt > train_alone.txt
echo "code_a = $code_a"
echo "code_b = $code_b"
echo "trims_a = $trims_a"
echo "trims_b = $trims_b"

# decks
"$meas" prbs --rate "$rate" --bits "$pattern_bits" --start "$pattern_start" --rise 10e-12 --node pat > pattern_a.inc
"$meas" prbs --rate "$rate" --bits "$pattern_bits" --skip "$offset" \
  --start "$(awk -v p="$pattern_start" -v f="$phase" -v u="$ui" 'BEGIN { printf "%.6e", p + f * u }')" \
  --rise 10e-12 --node pat > pattern_b.inc
lane_controls "$code_a" ${trims_a//,/ } > controls_a.inc
lane_controls "$code_b" ${trims_b//,/ } > controls_b.inc

# one lane with its detector, pads, bias reference, codes and logic loads
site() {
  local name=$1 release_at=$2
  cat <<SITE
.subckt site_$name inp inn ip in qp qn vlane
.include controls_$name.inc
.include pattern_$name.inc
Xdet pat inp inn detector
Xpad inp inn pads
Iref 0 iref 20u
Rref iref 0 1meg
Vrst crst 0 PWL(0 0 $release_at 0 $(awk -v r="$release_at" 'BEGIN { printf "%.6e", r + 20e-12 }') {vdd})
Rrst crst rstb 1k
Vcal ccal 0 0
Rcal ccal cal_en 1k
$(lane_instance)
$(for q in $lane_outputs ck2 ck2b; do echo "Cl_$q $q 0 {logic_load}"; done)
.ends
SITE
}

# lanes A and B (B released at the given time, none for A alone), each on the
# clock sources through its own 100 Ohm
pair_deck() {
  local deck=$1 with_b=$2 release_b=$3 stop=$4 probes="" q lane
  for lane in a ${with_b:+b}; do
    probes="$probes v(x$lane.ck2) v(x$lane.xlane.slp) v(x$lane.xlane.sln) v(x$lane.xlane.clk_d) v(x$lane.xlane.clk_db)"
    for q in $lane_outputs; do probes="$probes v(x$lane.$q)"; done
  done
  cat > "$deck.sp" <<DECK
* tulip-lock lane pair at $SIGNOFF_CORNER, $deck
.include $SIGNOFF_HEADER
.include cells.inc
.include $root/circuits/lane.sp
.include $root/benches/detector.inc
.param logic_load=1f
$(site a 0.5e-9)
$([ -z "$with_b" ] || site b "$release_b")

* shared supply network and aggressor, an ammeter a lane
$(supply_network 1)
Vmeas_b vdie vlane_b 0

* quadrature clocks
Vip cip 0 PULSE(0 {vdd} 0 15p 15p 47.5p 125p)
Vin cin 0 PULSE({vdd} 0 0 15p 15p 47.5p 125p)
Vqp cqp 0 PULSE(0 {vdd} 31.25p 15p 15p 47.5p 125p)
Vqn cqn 0 PULSE({vdd} 0 31.25p 15p 15p 47.5p 125p)
Rip_a cip ip_a 100
Rin_a cin in_a 100
Rqp_a cqp qp_a 100
Rqn_a cqn qn_a 100
Xa inp_a inn_a ip_a in_a qp_a qn_a vlane site_a
$([ -z "$with_b" ] || cat <<LANE_B
Rip_b cip ip_b 100
Rin_b cin in_b 100
Rqp_b cqp qp_b 100
Rqn_b cqn qn_b 100
Xb inp_b inn_b ip_b in_b qp_b qn_b vlane_b site_b
* B's illuminated pad beside A's shielded pad
Cpair inn_a inp_b {$pad_coupling*cap_scale}
LANE_B
)

.options klu abstol=1e-10
.control
tran 1p $stop 0 1p
let tlast = time[length(time) - 1]
echo "tlast = \$&tlast"
meas tran tsample when v(xa.xlane.clk_d)=$half rise=1 from=$window_start
echo "tsample = \$&tsample"
set wr_singlescale
set wr_vecnames
wrdata $deck.txt $probes v(vdie) i(vmeas) $([ -z "$with_b" ] || echo "i(vmeas_b)")
.endc
.end
DECK
}
pair_deck pair b 0.5e-9 "$tstop"
pair_deck alone "" "" "$tstop"
pair_deck step b "$release" "$step_stop"
grep -q '^Vmeas_b vdie vlane_b 0$' alone.sp && sed -i '/^Vmeas_b vdie vlane_b 0$/d' alone.sp

# side by side, each ngspice on one thread
declare -A job
for deck in pair alone step; do
  stop=$tstop
  [ "$deck" = step ] && stop=$step_stop
  ( run_ngspice "$deck.sp" "$deck.log" "$stop"; echo "$cpu" > "$deck.cpu_s" ) &
  job[$deck]=$!
done
for deck in pair alone step; do
  wait "${job[$deck]}" || { echo "the $deck deck failed" >&2; exit 1; }
done
deck_cpu=$(cat pair.cpu_s alone.cpu_s step.cpu_s | awk '{ s += $1 } END { printf "%.1f", s }')

# bits of each lane against the sequence sent
columns() { echo "v($1.d0q0),v($1.d1q0),v($1.d0q1),v($1.d1q1),v($1.d0q2),v($1.d1q2),v($1.d0q3),v($1.d1q3)"; }
lane_bits() {
  local file=$1 lane=$2 from=$3 to=$4 prefix=$5 result
  result=$("$meas" bits --file "$file" --clock "v($lane.ck2)" --vth "$half" --from "$from" --to "$to" --columns "$(columns "$lane")")
  echo "${prefix}errors_${lane#x} = $(figure "$result" errors "the $file bits of $lane")"
  echo "${prefix}bits_${lane#x} = $(figure "$result" bits "the $file bits of $lane")"
}
lane_bits pair.txt xa "$bits_from" "$bits_to" ""
lane_bits pair.txt xb "$bits_from" "$bits_to" ""
lane_bits alone.txt xa "$bits_from" "$bits_to" alone_
lane_bits step.txt xa "$bits_from" "$step_stop" step_
lane_bits step.txt xb "$step_bits_from" "$step_stop" step_

# lane A's data slicers in each deck, on their own clock crossings plus the aperture
aperture_ps=$(awk '$1 == "aperture_ps" && $2 == "=" { print $3; found = 1 } END { exit !found }' params/figures.txt) \
  || { echo "no aperture_ps in params/figures.txt" >&2; exit 1; }
slicers_of() {
  "$meas" slicers --file "$1" --p "v(xa.xlane.slp)" --n "v(xa.xlane.sln)" \
    --clock "d0=v(xa.xlane.clk_d)" --clock "d1=v(xa.xlane.clk_db)" --vth "$half" --aperture "${aperture_ps}p" \
    --rate "$rate" --from "$window_start" --to "$window_stop"
}
deck_pair=$(slicers_of pair.txt)
deck_alone=$(slicers_of alone.txt)
model_pair=$(cat train_a.txt)
model_alone=$(cat train_alone.txt)
tsample=$(awk '/^tsample = / && $3 ~ /^[-+0-9.eE]+$/ { print $3 }' alone.log)
[ -n "$tsample" ] || { echo "no data clock edge in the window of the alone deck" >&2; exit 1; }
sample=$(awk -v t="$tsample" -v a="$aperture_ps" 'BEGIN { printf "%.6e", t + a * 1e-12 }')
for deck in alone pair; do
  "$meas" eye --file "$deck.txt" --p "v(xa.xlane.slp)" --n "v(xa.xlane.sln)" --rate "$rate" \
    --from "$window_start" --to "$window_stop" --sample "$sample" --fold "eye_$deck.txt" | sed "s/^/${deck}_sampled_/"
done

# crosstalk: A beside B less A alone, on the deck and on the model, the eye height
# being the lower of the two data slicers'
least() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }
height_alone=$(least "$(figure "$deck_alone" d0_height_mv "the alone deck")" "$(figure "$deck_alone" d1_height_mv "the alone deck")")
height_pair=$(least "$(figure "$deck_pair" d0_height_mv "the pair deck")" "$(figure "$deck_pair" d1_height_mv "the pair deck")")
model_height_alone=$(least "$(figure "$model_alone" model_d0_height_mv "the alone model")" "$(figure "$model_alone" model_d1_height_mv "the alone model")")
model_height_pair=$(least "$(figure "$model_pair" model_d0_height_mv "the pair model")" "$(figure "$model_pair" model_d1_height_mv "the pair model")")
echo "eye_height_alone_mv = $height_alone"
echo "eye_height_pair_mv = $height_pair"
echo "model_eye_height_alone_mv = $model_height_alone"
echo "model_eye_height_pair_mv = $model_height_pair"
awk -v a="$height_alone" -v p="$height_pair" -v ma="$model_height_alone" -v mp="$model_height_pair" 'BEGIN {
  if (a <= 0) { print "lane A alone has no open eye" > "/dev/stderr"; exit 1 }
  d = p - a; m = mp - ma
  allowance = 0.3 * (d < 0 ? -d : d); if (allowance < 1) allowance = 1
  printf "eye_fall_pct = %.3f\n", 100 * (a - p) / a
  printf "eye_shift_mv = %.3f\nmodel_eye_shift_mv = %.3f\n", d, m
  printf "eye_shift_agreement = %.4f\n", (m > d ? m - d : d - m) / allowance }'
for slicer in d0 d1; do
  for side in early late; do
    name=${slicer}_margin_${side}_ps
    awk -v n="${slicer}_margin_${side}" -v a="$(figure "$deck_alone" "$name" "the alone deck")" \
      -v p="$(figure "$deck_pair" "$name" "the pair deck")" -v ma="$(figure "$model_alone" "model_$name" "the alone model")" \
      -v mp="$(figure "$model_pair" "model_$name" "the pair model")" 'BEGIN {
      printf "%s_alone_ps = %.3f\n%s_pair_ps = %.3f\n", n, a, n, p
      printf "%s_shift_ps = %.3f\nmodel_%s_shift_ps = %.3f\n", n, p - a, n, mp - ma
      printf "%s_shift_diff_ps = %.3f\n", n, (mp - ma) - (p - a) }'
  done
done

# the die supply in each deck, and B's current step at its release
for deck in alone pair step; do
  awk -v d="$deck" -v w="$window_start" -v s="$window_stop" 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(vdie)") k = i; next }
    k && $1 >= w && $1 <= s { if (!n || $k < lo) lo = $k; if (!n || $k > hi) hi = $k; sum += $k; n++ }
    END { if (!n) exit 1; printf "%s_die_mean_v = %.5f\n%s_die_pp_mv = %.3f\n", d, sum / n, d, (hi - lo) * 1e3 }' "$deck.txt" \
    || { echo "no die supply in $deck.txt" >&2; exit 1; }
done
awk -v r="$release" 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "i(vmeas_b)") k = i; next }
  k && $1 >= r - 1e-9 && $1 < r { before += $k; nb++ } k && $1 >= r + 2e-9 && $1 < r + 3e-9 { after += $k; na++ }
  END { if (!nb || !na) exit 1; printf "step_current_ma = %.3f\n", (after / na - before / nb) * 1e3 }' step.txt \
  || { echo "no current of lane B in step.txt" >&2; exit 1; }
"$meas" supply --file pair.txt --v "v(vdie)" --model model_eye_pair.txt --model-v "v(vdie)" \
  --from "$window_start" --to "$window_stop" | sed 's/^/pair_/'

echo "cpu_s = $deck_cpu"
