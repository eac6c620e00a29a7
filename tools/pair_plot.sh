#!/usr/bin/env bash
# Lane A's slicer-input eye alone and beside lane B, from the folds that the pair
# bench leaves in its run folder (PAIR_RUN, by default the ss run of make pair).
set -euo pipefail
command -v gnuplot >/dev/null || { echo "gnuplot missing (apt-get install gnuplot-nox)" >&2; exit 1; }

run=${PAIR_RUN:-build/signoff/pair/spec/pair/ss}
for file in eye_alone.txt eye_pair.txt command.log; do
  [ -f "$run/$file" ] || { echo "missing $run/$file" >&2; exit 1; }
done
read -r alone pair < <(awk '$1 == "eye_height_alone_mv" { a = $3 } $1 == "eye_height_pair_mv" { p = $3 }
  END { if (a == "" || p == "") exit 1; print a, p }' "$run/command.log") \
  || { echo "no eye heights in $run/command.log" >&2; exit 1; }

gnuplot <<PLOT
set terminal png size 640,400 font ",10"
set output "doc/plots/pair_eye_ss.png"
set xlabel "phase in the window's first bit (ps)"
set ylabel "lane A slicer input, differential (mV)"
set xrange [0:62.5]
set grid
set key bottom right
plot "$run/eye_alone.txt" using 1:2 every 3::1 with dots linecolor rgb "#1f4e79" title "A alone, $alone mV", \
     "$run/eye_pair.txt" using 1:2 every 3::1 with dots linecolor rgb "#c55a11" title "A beside B, $pair mV"
PLOT
echo "wrote doc/plots/pair_eye_ss.png"
