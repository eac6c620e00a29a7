#!/usr/bin/env bash
# Outputs of the lane logic under reset with ck2 stopped and every input unknown, or with ck2 running for the
# fewest cycles of reset, then after release.
set -euo pipefail

root=$(pwd)
run_dir=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$run_dir"

command -v iverilog > /dev/null || { echo "iverilog missing" >&2; exit 1; }
command -v vvp > /dev/null || { echo "vvp missing" >&2; exit 1; }

sources=()
while read -r source; do
  [ -n "$source" ] && sources+=("$root/$source")
done < rtl/files.f

# icarus reports its partial sensitivity support on every build, so those lines are dropped
iverilog -g2012 -s reset_tb -o "$run_dir/reset_tb.vvp" "${sources[@]}" "$root/benches/reset_tb.sv" \
  2> >(grep -v "sorry: constant selects" >&2)

cd "$run_dir"
checked=0
unknown=0
for run in ck2_level=0 ck2_level=1 ck2_running; do
  log=reset_${run/=/_}.log
  vvp -n reset_tb.vvp +$run > "$log"
  cat "$log"
  grep -q "^reset_tb finished" "$log" || { echo "run $run did not finish" >&2; exit 1; }
  run_checked=$(awk '/^reset_tb checked = / { print $4 }' "$log")
  run_unknown=$(awk '/^reset_tb unknown = / { print $4 }' "$log")
  [[ $run_checked =~ ^[0-9]+$ && $run_unknown =~ ^[0-9]+$ ]] || { echo "unparsed result of run $run" >&2; exit 1; }
  checked=$((checked + run_checked))
  unknown=$((unknown + run_unknown))
done

[ "$checked" -ge 1 ] || { echo "no output checked" >&2; exit 1; }
echo "unknown_outputs = $unknown"
echo "outputs_checked = $checked"
