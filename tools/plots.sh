#!/usr/bin/env bash
# Remakes the datasheet plots: the detector's loss from detector_ac, the
# slicer-input eye, the model's training trace and its bathtub of the last
# typical lane run (make lane first, or LANE_RUN=folder), and the bathtub of a
# slow lane run (LANE_RUN_SS=folder).
set -euo pipefail
command -v gnuplot >/dev/null || { echo "gnuplot missing (apt-get install gnuplot-nox)" >&2; exit 1; }

signoff sim signoff/lane.toml detector_ac --corner tt >/dev/null
ac=build/signoff/lane.sim.detector_ac/spec/detector_ac/tt/ac.txt
eye=${LANE_RUN:-build/signoff/lane.sim.lane/spec/lane/tt}/eye.txt
[ -f "$ac" ] || { echo "missing $ac" >&2; exit 1; }
[ -f "$eye" ] || { echo "missing $eye: run make lane first" >&2; exit 1; }
trace=$(dirname "$eye")/trace.txt
bathtub=$(dirname "$eye")/bathtub.txt
bathtub_ss=${LANE_RUN_SS:-build/signoff/lane.sim.lane/spec/lane/ss}/bathtub.txt
for file in "$trace" "$bathtub" "$bathtub_ss"; do
  [ -f "$file" ] || { echo "missing $file" >&2; exit 1; }
done
center=$(awk '$1 == "sample_phase_ps" { s = $3 } $1 == "margin_early_ps" { e = $3 } $1 == "margin_late_ps" { l = $3 }
  END { if (s != "" && e != "" && l != "") print s + (l - e) / 2, 31.25 - (l - e) / 2 }' "$(dirname "$eye")/command.log")
read -r center sample <<< "$center"
[ -n "$center" ] || { echo "no sampling phase or margins in the lane run" >&2; exit 1; }

awk 'NR == 2 { base = sqrt($2 * $2 + $3 * $3) }
     NR >= 2 && $1 <= 40e9 && (NR % 50 == 2) { print $1 / 1e9, 20 * log(sqrt($2 * $2 + $3 * $3) / base) / log(10) }' \
  "$ac" > build/detector_loss.dat

gnuplot <<PLOT
set terminal png size 640,400 font ",10"
set output "doc/plots/detector_loss.png"
set logscale x
set xlabel "frequency (GHz)"
set ylabel "difference current (dB)"
set grid
set key bottom left
set xrange [0.01:40]
set arrow from 8, graph 0 to 8, graph 1 nohead dashtype 2
plot "build/detector_loss.dat" using 1:2 with lines linewidth 2 title "detector difference, against low frequency"

set output "doc/plots/eye_tt.png"
unset logscale x
unset arrow
set xlabel "phase (ps)"
set ylabel "slicer input, differential (mV)"
set xrange [0:62.5]
set arrow from $sample, graph 0 to $sample, graph 1 nohead dashtype 2
set label "sampling instant" at $sample, graph 0.95 offset 0.5, 0
# the opening is centred on the plot
plot "$eye" using (x = \$1 - $center + 31.25, x - 62.5 * floor(x / 62.5)):2 every 3 with dots linecolor rgb "#1f4e79" notitle

set output "doc/plots/training_tt.png"
unset arrow
unset label
set xlabel "time from reset (us)"
set ylabel "data code, unwrapped"
set autoscale x
set autoscale y
plot "$trace" using (\$1 / 1000):2 every ::1 with lines linewidth 1.5 linecolor rgb "#1f4e79" notitle

set output "doc/plots/bathtub_tt.png"
set logscale y
set format y "1e%T"
set xlabel "sampling phase from the eye centre (ps)"
set ylabel "estimated error rate"
set yrange [1e-30:1]
set xrange [-40:40]
set arrow from graph 0, first 1e-12 to graph 1, first 1e-12 nohead dashtype 2
plot "$bathtub" using 1:2 every ::1 with lines linewidth 2 linecolor rgb "#1f4e79" notitle

set output "doc/plots/bathtub_ss.png"
plot "$bathtub_ss" using 1:2 every ::1 with lines linewidth 2 linecolor rgb "#1f4e79" notitle
PLOT
echo "wrote doc/plots/detector_loss.png doc/plots/eye_tt.png doc/plots/training_tt.png doc/plots/bathtub_tt.png doc/plots/bathtub_ss.png"
