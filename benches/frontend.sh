#!/usr/bin/env bash
# Detector, pads, TIA and LA into four clocked slicers, quiet and with the aggressor.
set -euo pipefail

source benches/common.sh

rate=16e9
pattern_start=1e-9
window_start=6e-9
window_stop=22e-9
tstop=22.2e-9

enter_run_folder
"$meas" prbs --rate "$rate" --bits 360 --start "$pattern_start" --rise 10e-12 --node pat > pattern.inc

for aggressor in 0 1; do
  cat > frontend$aggressor.sp <<DECK
* front end at $SIGNOFF_CORNER, aggressor scale $aggressor
.include $SIGNOFF_HEADER
.include cells.inc

$(supply_network $aggressor)
$(front_end_sources)

Xbias iref vbn_tia vbn_la vbs_la vbs_pi vlane 0 bias
Xtia inp inn tiap tian vbn_tia vlane 0 tia
Xr_tiap tiap lainp 0 route path=1
Xr_tian tian lainn 0 route path=1
Xla lainp lainn lap lan cal_en vbn_la vbs_la vlane 0 la
Xr_slp lap slp 0 route path=2
Xr_sln lan sln 0 route path=2
.include $root/benches/bias_lines.inc
Vcal ccal 0 0
Rcal ccal cal_en 1k

* slicers on bench clocks at the four phases
Vtrim ctrim 0 0
Rtrim ctrim trim 1k
$(for phase in 0 1 2 3; do
  echo "Vck$phase cck$phase 0 PULSE(0 {vdd} $(awk -v p=$phase 'BEGIN { print 31.25 * p }')p 15p 15p 47.5p 125p)"
  echo "Rck$phase cck$phase ck$phase 100"
  echo "Xs$phase slp sln ck$phase trim trim trim trim trim trim q$phase qb$phase vbs_la vlane 0 slicer"
  echo "Cq$phase q$phase 0 1f"
done)

.options klu
.control
op
$(bias_line_checks)
tran 1p $tstop 0 1p
let tlast = time[length(time) - 1]
echo "tlast = \$&tlast"
set wr_singlescale
set wr_vecnames
wrdata frontend$aggressor.txt v(slp) v(sln) v(xla.lpp) v(xla.lpn)
.endc
.end
DECK
done

run_ngspice frontend0.sp frontend0.log "$tstop"
grep "^line_v" frontend0.log
cpu_quiet=$cpu
run_ngspice frontend1.sp frontend1.log "$tstop"

quiet=$("$meas" eye --file frontend0.txt --p "v(slp)" --n "v(sln)" --rate "$rate" --from "$window_start" --to "$window_stop")
noisy=$("$meas" eye --file frontend1.txt --p "v(slp)" --n "v(sln)" --rate "$rate" --from "$window_start" --to "$window_stop" --fold eye_frontend.txt)
height_quiet=$(awk '$1 == "eye_height_mv" { print $3 }' <<< "$quiet")
height_noisy=$(awk '$1 == "eye_height_mv" { print $3 }' <<< "$noisy")
[ -n "$height_quiet" ] && [ -n "$height_noisy" ] || { echo "eye height missing" >&2; exit 1; }

echo "eye_height_quiet_mv = $height_quiet"
echo "eye_height_mv = $height_noisy"
awk '$1 == "eye_width_ui" { print "eye_width_ui = " $3 }' <<< "$noisy"
awk -v q="$height_quiet" -v n="$height_noisy" 'BEGIN {
  if (q <= 0) { print "quiet eye closed" > "/dev/stderr"; exit 1 }
  printf "droop_pct = %.3f\n", 100 * (q - n) / q }'

ratio=$(offset_loop_ratio)
"$meas" drift --file frontend1.txt --p "v(xla.lpp)" --n "v(xla.lpn)" \
  --at "$window_start" --at "$window_stop" --ratio "$ratio"
echo "cpu_s = $(awk -v a="$cpu_quiet" -v b="$cpu" 'BEGIN { print a + b }')"
