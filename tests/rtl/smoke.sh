#!/usr/bin/env bash
# Smoke cases of the lane logic against the ideal lane in Icarus, from the project root.
set -euo pipefail

build=build/rtl_smoke
mkdir -p "$build"
iverilog -g2012 -o "$build/smoke.vvp" -f rtl/files.f tests/rtl/lane_smoke_tb.sv \
  2> >(grep -v "sorry: constant selects" >&2)

cases=(
  "lock_0ppm +ppm=0"
  "lock_100ppm +ppm=100"
  "lock_minus_100ppm +ppm=-100 +offset=0.75"
  "offset_out_of_range +d0_offset=40 +expect_fail=2"
  "dead_input +dead +expect_fail=5"
)

failed=0
for entry in "${cases[@]}"; do
  read -r name arguments <<< "$entry"
  # shellcheck disable=SC2086
  vvp -n "$build/smoke.vvp" $arguments > "$build/$name.log"
  result=$(awk '/^lane_smoke failures = / { print $4 }' "$build/$name.log")
  [[ $result =~ ^[0-9]+$ ]] || { echo "$name: no result"; failed=$((failed + 1)); continue; }
  echo "$name: failures = $result"
  [ "$result" -eq 0 ] || failed=$((failed + 1))
done

echo "smoke_cases_failed = $failed"
[ "$failed" -eq 0 ]
