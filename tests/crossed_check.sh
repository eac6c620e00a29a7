#!/usr/bin/env bash
# tools/crossed.py table on one interpolator run at a corner of its own
set -u
cd "$(dirname "$0")/.."

cases=tests/cases/crossed
work=build/tests/crossed
passed=0
failed=0

# a runs folder holding the sound record, its ngspice log edited by sed
record() {
    local name=$1 edit=$2 folder=$work/$1/hot
    mkdir -p "$folder/pi/spec/pi/hot"
    sed "$edit" "$cases/run.log" > "$folder/pi/spec/pi/hot/run.log"
    cp "$cases/pi.log" "$folder/pi.log"
    cp "$cases/pi.json" "$folder/pi.json"
}

# table on a runs folder: expected exit status and a text the table must hold
expect() {
    local name=$1 status=$2 text=$3 actual
    python3 tools/crossed.py table "$cases/config.toml" "$work/$name" "$work/$name.txt" \
        --commit testcase --date testcase > "$work/$name.out" 2>&1
    actual=$?
    if [ "$actual" -ne "$status" ]; then
        echo "FAIL  $name: exit $actual, expected $status"
        failed=$((failed + 1))
    elif ! grep -qF -- "$text" "$work/$name.txt"; then
        echo "FAIL  $name: table lacks '$text'"
        failed=$((failed + 1))
    else
        echo "pass  $name"
        passed=$((passed + 1))
    fi
}

rm -rf "$work"
mkdir -p "$work"

# sound run, bounds read from the specification's rows
record sound ''
expect sound 0 "inl_deg                     3.03266     at most 14      met"
expect sound 0 "codes                       64          64 to 64        met"
expect sound 0 "pi           hot         pass     409.9"
expect sound 0 "pi hot: first=2.45482e-08..2.53014e-08, second=2.46732e-08..2.54264e-08, codes=64"

# a row missed on either side, and the worst of repeated values in both orders
record inl_over 's/inl_deg = 3.03266/inl_deg = 14.5/'
expect inl_over 1 "pi hot: inl_deg = 14.5, at most 14 (specification's row pi_inl)"
record codes_low 's/codes = 64/codes = 63/'
expect codes_low 1 "pi hot: codes = 63, 64 to 64"
record codes_high 's/codes = 64/codes = 65/'
expect codes_high 1 "pi hot: codes = 65, 64 to 64"
record monotonic_zero 's/monotonic = 1/monotonic = 0/'
expect monotonic_zero 1 "pi hot: monotonic = 0, at least 1"
record repeated_rising 's/inl_deg = 3.03266/&\ninl_deg = 14.5/'
expect repeated_rising 1 "pi hot: inl_deg = 3.03266..14.5, at most 14"
record repeated_falling 's/inl_deg = 3.03266/inl_deg = 14.5\n&/'
expect repeated_falling 1 "pi hot: inl_deg = 3.03266..14.5, at most 14"

# broken records
record missing_figure '/^inl_deg = /d'
expect missing_figure 1 "pi hot: inl_deg not printed"
record empty_value 's/inl_deg = 3.03266/inl_deg = /'
expect empty_value 1 "pi hot: inl_deg = , not a number"
record garbled_value 's/inl_deg = 3.03266/inl_deg = 3.03x66/'
expect garbled_value 1 "pi hot: inl_deg = 3.03x66, not a number"
record not_finite 's/inl_deg = 3.03266/inl_deg = nan/'
expect not_finite 1 "pi hot: inl_deg = nan, not a number"
record no_figures '/ = /d'
expect no_figures 1 "pi hot: no figures printed"
record exit_status ''
echo '{"exit": 1, "cpu_s": 2.0}' > "$work/exit_status/hot/pi.json"
expect exit_status 1 "pi hot: signoff sim exited with 1: pi hot: first="
record no_status ''
rm "$work/no_status/hot/pi.json"
expect no_status 1 "pi hot: no record of the run"
record no_log ''
rm "$work/no_log/hot/pi/spec/pi/hot/run.log"
expect no_log 1 "pi hot: no record of the run"
expect no_runs 1 "pi hot: no record of the run"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
