#!/usr/bin/env bash
# Input-referred noise of detector, pads, TIA and LA at the slicer input, by contribution.
set -euo pipefail

source benches/common.sh
source benches/blocks.sh

# the band starts a decade below the offset loop's high-pass corner at ss (1.06 MHz),
# and 12 GHz is exactly five decades above it, so it is the sweep's last point
low=120e3
high=12e9
points=100
tolerance_pct=2

enter_run_folder
cpu=0

# .noise fails under KLU, so no KLU option may reach a deck
if grep -il klu "$SIGNOFF_HEADER" cells.inc .spiceinit >&2; then
  echo "a KLU option reaches the noise decks" >&2
  exit 1
fi

run_noise_deck() {
  local deck=$1 log=${1%.sp}.log
  /usr/bin/time -o "$log.cpu" -f "%U %S" ngspice -b "$deck" > "$log" 2>&1 \
    || { tail -20 "$log" >&2; echo "ngspice failed on $deck" >&2; exit 1; }
  cpu=$(awk -v a="$cpu" 'NF == 2 { printf "%.1f", a + $1 + $2 }' "$log.cpu")
  awk '/Direct Linear Solver/ { n++; if ($2 != "SPARSE") other = 1 } END { exit !(n > 0 && !other) }' "$log" \
    || { echo "$deck did not run on the sparse solver" >&2; exit 1; }
  ! grep -i "^error" "$log" >&2 || { echo "ngspice reported an error on $deck" >&2; exit 1; }
}

# a noise analysis into the plots noiseN and noiseN+1 with the gain from the deck's one
# .ac on the same grid, plot ac1; with a summary, every vector of the spectra is written,
# or else the total output density stands as the one generator
noise_analysis() {
  local plus=$1 minus=$2 name=$3 plot=$4 summary=$5
  local output="v($plus)" difference="ac1.v($plus)" columns="gain onoise_spectrum"
  if [ -n "$minus" ]; then
    output="v($plus,$minus)"
    difference="ac1.v($plus) - ac1.v($minus)"
  fi
  [ "$summary" = 0 ] || columns=all
  cat <<CONTROL
noise $output Itest dec $points $low $high $summary
setplot noise$plot
let gain = mag($difference)
let grid_error = vecmax(abs(real(ac1.frequency) - frequency)/frequency)
echo "${name}_grid_error = \$&grid_error"
set wr_singlescale
set wr_vecnames
wrdata ${name}_spectra.txt $columns
setplot noise$((plot + 1))
let total = inoise_total*1e6
echo "${name}_ngspice_ua = \$&total"
CONTROL
}

# the frequency, the gain, the total output density and each generator's own density,
# leaving out the parts that ngspice lists beside a generator (a transistor's drain,
# flicker, gate and terminal noise, a resistor's thermal noise)
# A part is told by its name, so a device whose name extends another's (rswing and
# rswing_top) stays a generator of its own.
generator_table() {
  awk '
    NR == 1 {
      for (i = 1; i <= NF; i++) known[$i] = 1
      keep[1] = 1
      for (i = 2; i <= NF; i++) {
        if ($i == "gain" || $i == "onoise_spectrum") { keep[i] = 1; continue }
        if ($i !~ /^onoise_/) continue
        part = match($i, /_(1overf|corl|id|igb|igbd|igbs|igd|igs|rd|rg|rs|thermal)$/) && substr($i, 1, RSTART - 1) in known
        if (!part) keep[i] = 1
      }
      $1 = "frequency"
    }
    { line = $1; for (i = 2; i <= NF; i++) if (keep[i]) line = line " " $i; print line }' "$1" > "$2"
}

figure_of() {
  awk -v n="$2" '$1 == n && $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { v = $3 } END { if (v == "") exit 1; print v }' "$1" \
    || { echo "no $2 in $1" >&2; exit 1; }
}

# ngspice's own input-referred total against the integral of lanemeas
agree() {
  local name=$1 ours=$2 theirs=$3
  awk -v a="$ours" -v b="$theirs" -v t="$tolerance_pct" -v n="$name" 'BEGIN {
    d = 100 * (a / b - 1)
    printf "%s_check_pct = %.3f\n", n, d
    if (d > t || -d > t) { printf "%s: %.4g uA against ngspice %.4g uA\n", n, a, b > "/dev/stderr"; exit 1 } }'
}

# known answer: 500 Ohm from the test node to ground into a 1 V/A readout
{ echo "* known answer of the noise integration at $SIGNOFF_CORNER"
  echo ".include $SIGNOFF_HEADER"
  cat <<NET
Itest 0 node dc 0 ac 1
Rknown node 0 {500*res_scale}
Eread out 0 node 0 {1/(500*res_scale)}

.control
ac dec $points $low $high
$(noise_analysis out "" known 1 1)
.endc
.end
NET
} > known.sp
run_noise_deck known.sp

# front end at the corner, output at the slicer input and at the tia output
{ echo "* input-referred noise of the front end at $SIGNOFF_CORNER"
  echo ".include $SIGNOFF_HEADER"
  echo ".include cells.inc"
  front_end_noise_netlist
  cat <<NET
.include $root/benches/bias_lines.inc

.control
op
$(bias_line_checks)
ac dec $points $low $high
$(noise_analysis slp sln slicer 1 1)
$(noise_analysis tiap tian tia 3 0)
.endc
.end
NET
} > noise.sp
run_noise_deck noise.sp
grep "^line_v" noise.log

same_grid() {
  awk -v e="$(figure_of "$1" "$2_grid_error")" 'BEGIN { exit !(e < 1e-9) }' \
    || { echo "$2: the .ac and .noise grids differ" >&2; exit 1; }
}
same_grid known.log known
same_grid noise.log slicer
same_grid noise.log tia
generator_table known_spectra.txt known.txt
generator_table slicer_spectra.txt slicer.txt
# the whole summary runs to about 65 MB, and only its generators are kept
rm slicer_spectra.txt

# known answer, sqrt(4kT/R times the band), from the corner's temperature and res_scale
temperature=$(awk 'tolower($1) == ".temp" { t = $2 } END { if (t == "") exit 1; print t }' "$SIGNOFF_HEADER") \
  || { echo "no .temp in $SIGNOFF_HEADER" >&2; exit 1; }
res_scale=$(sed -n 's/^\.param res_scale *= *\([0-9.eE+-]*\) *$/\1/p' "$SIGNOFF_HEADER")
[ -n "$res_scale" ] || { echo "no res_scale in $SIGNOFF_HEADER" >&2; exit 1; }
"$meas" noise --file known.txt --gain gain --output onoise_spectrum --from "$low" --to "$high" > known.figures
known=$(figure_of known.figures input_noise_ua)
expected=$(awk -v t="$temperature" -v s="$res_scale" -v a="$low" -v b="$high" \
  'BEGIN { printf "%.6g", sqrt(4 * 1.380649e-23 * (t + 273.15) / (500 * s) * (b - a)) * 1e6 }')
echo "known_answer_ua = $known"
echo "known_answer_expected_ua = $expected"
awk -v a="$known" -v e="$expected" 'BEGIN { exit !(a / e - 1 < 0.01 && 1 - a / e < 0.01) }' \
  || { echo "known answer off: $known uA against $expected uA" >&2; exit 1; }
agree known_answer "$known" "$(figure_of known.log known_ngspice_ua)"

# contributions at the slicer input; a generator goes to the first group that matches it
"$meas" noise --file slicer.txt --gain gain --output onoise_spectrum --from "$low" --to "$high" \
  --group 'input_pair=*.xtia.nin_*' \
  --group 'feedback_resistors=*.xtia.rfeedback_*' \
  --group 'detector_shunts=*.xdet.rlit,*.xdet.rdark' \
  --group 'detector_model=*.xdet.*' \
  --group 'tia_later_stages=*.xtia.*' \
  --group 'la=*.xla.*' \
  --group 'slicer_loads=*.xload?.*' > slicer.figures
input_noise=$(figure_of slicer.figures input_noise_ua)
echo "input_noise_ua = $input_noise"
echo "ngspice_input_noise_ua = $(figure_of noise.log slicer_ngspice_ua)"
agree input_noise "$input_noise" "$(figure_of noise.log slicer_ngspice_ua)"
for group in input_pair feedback_resistors detector_shunts detector_model tia_later_stages la slicer_loads rest; do
  echo "${group}_ua = $(figure_of slicer.figures ${group}_ua)"
done

# the tia's own devices
awk '$1 ~ /^(input_pair|feedback_resistors|tia_later_stages)_ua$/ { s += $3 ^ 2; n++ }
  END { if (n != 3) exit 1; printf "tia_devices_ua = %.6g\n", sqrt(s) }' slicer.figures \
  || { echo "tia groups missing in slicer.figures" >&2; exit 1; }
echo "generators = $(figure_of slicer.figures generators)"
echo "output_noise_mv = $(figure_of slicer.figures output_noise_mv)"

# tia output alone
"$meas" noise --file tia_spectra.txt --gain gain --from "$low" --to "$high" > tia.figures
tia_noise=$(figure_of tia.figures input_noise_ua)
echo "tia_output_noise_ua = $tia_noise"
agree tia_output_noise "$tia_noise" "$(figure_of noise.log tia_ngspice_ua)"
echo "cpu_s = $cpu"
