#!/usr/bin/env bash
# Offset loop settling against the logic's wait after cal_en falls, from one la_settle run.
set -euo pipefail

registers=rtl/lane_registers.sv
log=$SIGNOFF_DIR/run.log
decay=$SIGNOFF_DIR/settle_decay.txt

# one word is 32 bits at 16 Gb/s
word_ns=2

# default wait from the register reset
words=$(sed -n "s/^ *offset_wait *<= *16'd\([0-9]*\);.*/\1/p" "$registers")
[ -n "$words" ] || { echo "no reset value of offset_wait in $registers" >&2; exit 1; }
[ -s "$decay" ] || { echo "$decay missing" >&2; exit 1; }

figure() {
  local value
  value=$(sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$log" | tail -1)
  [ -n "$value" ] || { echo "$1 missing from $log" >&2; exit 1; }
  echo "$value"
}
tau_ns=$(figure settle_tau_ns)
gain=$(figure settle_gain)
start_mv=$(figure settle_error_start_mv)

# residue at the end of the wait, interpolated in the decay
wait_ns=$((words * word_ns))
residue_mv=$(awk -v at="$wait_ns" '
  $2 >= at && seen { print previous + ($4 - previous) * (at - before) / ($2 - before); found = 1; exit }
  { before = $2; previous = $4; seen = 1 }
  END { if (!found) exit 1 }' "$decay") || { echo "the decay ends before the wait of $wait_ns ns" >&2; exit 1; }

awk -v words="$words" -v wait="$wait_ns" -v tau="$tau_ns" -v gain="$gain" -v start="$start_mv" -v residue="$residue_mv" 'BEGIN {
  printf "offset_wait_words = %d\n", words
  printf "offset_wait_ns = %d\n", wait
  printf "wait_taus = %.4g\n", wait / tau
  printf "settle_error_wait_mv = %.4g\n", residue
  printf "settle_error_wait_input_uv = %.4g\n", residue / gain * 1e3
  printf "settle_log_taus = %.4g\n", log(start / residue)
}'
