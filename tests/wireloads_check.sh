#!/usr/bin/env bash
# tools/wireloads.py: the copies' wire loads and the report from made-up runs
set -u
cd "$(dirname "$0")/.."

config=tests/cases/wireloads/config.toml
work=build/tests/wireloads
passed=0
failed=0

pass() {
    echo "pass  $1"
    passed=$((passed + 1))
}

miss() {
    echo "FAIL  $1: $2"
    failed=$((failed + 1))
}

# run records of one column: benches pi, lane and model at tt and ss
column() {
    local folder=$1/$2/build/wireloads load=$3
    mkdir -p "$folder"
    printf '{"column": "%s", "wire_load": "%s", "loads": 180, "files": {"circuits/pi.sp": 180}, "bench_loads": {"benches/blocks.sh": 4}, "commit": "testcase", "date": "2026-01-01T00:00:00+00:00"}\n' \
        "$([ "$2" = x1 ] && echo 1x || echo 2x)" "$load" > "$folder/copy.json"
    cat > "$folder/runs.json" <<EOF
{"benches": ["pi", "lane", "model"], "corners": ["tt", "ss"],
 "left_out": {"logic": "the logic bench closes its loops around the model"}, "jobs": 2,
 "invocation": "testcase", "command": "signoff sim $2/signoff/lane.toml BENCH --corner CORNER", "started": "2026-01-01T00:00:00+00:00"}
EOF
}

# one run: exit status, wire load of its netlists, values.csv lines and its log's lines,
# run.log for a deck and command.log for a command bench, as signoff names them
run() {
    local folder=$1/$2/build/wireloads/$3/$4 corner=$3 bench=$4 status=$5 load=$6 values=$7 figures=$8
    mkdir -p "$folder/spec/$bench/$corner"
    printf '{"exit": %s, "cpu_s": 1.0, "netlist_loads": {"value": "%s", "count": 3}}\n' "$status" "$load" > "$folder.json"
    echo "$bench $corner: $(tr '\n' ' ' <<< "$figures")" > "$folder.log"
    { echo "row,where,value,unit,netlist"; [ -z "$values" ] || echo "$values"; } > "$folder/spec/values.csv"
    local log=run.log
    case $bench in lane|model) log=command.log ;; esac
    echo "$figures" > "$folder/spec/$bench/$corner/$log"
}

# the sound runs of a column, with the figures that differ between 1x and 2x
sound() {
    local work=$1 name=$2 load=$3 inl=$4 eye=$5 early=$6 ber=$7
    column "$work" "$name" "$load"
    run "$work" "$name" tt pi 0 "$load" $'pi_codes,tt,64,codes,schematic\npi_inl,tt,3,degrees,schematic' $'codes = 64\ninl_deg = 3'
    run "$work" "$name" ss pi 0 "$load" "pi_codes,ss,64,codes,schematic"$'\n'"pi_inl,ss,$inl,degrees,schematic" $'codes = 64\ninl_deg = '"$inl"
    run "$work" "$name" tt lane 0 "$load" $'eye_height,tt,100,mV,schematic\neye_agreement,tt,5,%,schematic' \
        $'eye_height_mv = 100\nmargin_early_ps = 20\nmargin_late_ps = 25'
    run "$work" "$name" ss lane 0 "$load" "eye_height,ss,$eye,mV,schematic"$'\n'"eye_agreement,ss,5,%,schematic" \
        "eye_height_mv = $eye"$'\n'"margin_early_ps = $early"$'\nmargin_late_ps = 22'
    run "$work" "$name" tt model 0 "$load" "jitter_tolerance,tt,0,,schematic" "jtol_ber = 0"
    run "$work" "$name" ss model 0 "$load" "jitter_tolerance,ss,$ber,,schematic" "jtol_ber = $ber"
}

# each list-table entry on one line, cells joined by ' | '
flat() {
    awk '/^   \* - / { if (line != "") print line; line = substr($0, 8); next }
         /^     - / { line = line " | " substr($0, 8); next }
         /^     -$/ { line = line " | "; next }
         line != "" { print line; line = "" }
         END { if (line != "") print line }' "$1"
}

# table on a work folder: expected exit status, then patterns the flattened report must hold
expect() {
    local name=$1 status=$2 actual text
    shift 2
    python3 tools/wireloads.py table "$work/$name" "$work/$name.rst" --config "$config" "${EXTRA[@]}" \
        > "$work/$name.out" 2>&1
    actual=$?
    if [ "$actual" -ne "$status" ]; then
        miss "$name" "exit $actual, expected $status: $(tail -n 2 "$work/$name.out")"
        return
    fi
    for text in "$@"; do
        if ! { flat "$work/$name.rst"; cat "$work/$name.rst"; } 2>/dev/null | grep -qE -- "$text"; then
            miss "$name" "report lacks '$text'"
            return
        fi
    done
    pass "$name"
}

# a step that must be refused with a message
refused() {
    local name=$1 text=$2 actual
    shift 2
    "$@" > "$work/$name.out" 2>&1
    actual=$?
    if [ "$actual" -eq 0 ]; then
        miss "$name" "passed"
    elif ! grep -qE -- "$text" "$work/$name.out"; then
        miss "$name" "message lacks '$text': $(tail -n 2 "$work/$name.out")"
    else
        pass "$name"
    fi
}

rm -rf "$work"
mkdir -p "$work"
EXTRA=()

# known answers, then the same runs with the columns swapped
sound "$work/known" x1 0.15f 4 80 20 1e-20
sound "$work/known" x2 0.3f 5.5 70 17 1e-16
expect known 0 \
    '^``pi_inl`` \(degrees\) \| ss \| at most 14 \| 4 \| 5\.5 \| \+1\.5 \| 10 \| 8\.5 \| schematic$' \
    '^``pi_inl`` \(degrees\) \| tt, not judged \| at most 14 \| 3 \| 3 \| 0 \| 11 \| 11 \| schematic$' \
    '^``pi_codes`` \(codes\) \| ss \| 64 to 64 \| 64 \| 64 \| 0 \| 0 \| 0 \| schematic$' \
    '^``eye_height`` \(mV\) \| ss \| at least 60 \| 80 \| 70 \| -10 \| 20 \| 10 \| schematic$' \
    '^``eye_agreement`` \(%\) \| ss \| at most 20 \| 5 \| 5 \| 0 \| 15 \| 15 \| model against the schematic$' \
    '^``jitter_tolerance`` \| ss \| at most 1\.00e-12 \| 1\.00e-20 \| 1\.00e-16 \| \+4 decades \| 8 decades \| 4 decades \| model, parameters from the schematic$' \
    '^``jitter_tolerance`` \| tt \| at most 1\.00e-12 \| 0 \| 0 \| 0 \| over 300 decades \| over 300 decades \| model' \
    '^``lane\.margin_early_ps`` \(ps\) \| ss \| no row \| 20 \| 17 \| -3 \| +\| +\| schematic$' \
    '^``lane20_errors`` \(bits\) \| +\| at most 0 \(stretch\) \| not measured \| not measured \| .*no bench lane20 in the configuration$' \
    '^``tia_phase_margin`` \| +\| no row yet \| not measured \| not measured' \
    '^logic \| the logic bench closes its loops around the model$' \
    '^   signoff sim x2/signoff/lane\.toml BENCH --corner CORNER$' \
    '^Both columns were run by the same tool at the same commit' '\(4 in ``benches/blocks\.sh``\)' \
    '^Failed runs' '^None\.$'
! grep -q '``logic_failures``' "$work/known.rst" && pass "known: logic left out of the figures" \
    || miss "known" "logic_failures in the figures"

sound "$work/swapped" x1 0.15f 5.5 70 17 1e-16
sound "$work/swapped" x2 0.3f 4 80 20 1e-20
expect swapped 0 \
    '^``pi_inl`` \(degrees\) \| ss \| at most 14 \| 5\.5 \| 4 \| -1\.5 \| 8\.5 \| 10 \|' \
    '^``eye_height`` \(mV\) \| ss \| at least 60 \| 70 \| 80 \| \+10 \| 10 \| 20 \|' \
    '^``jitter_tolerance`` \| ss \| at most 1\.00e-12 \| 1\.00e-16 \| 1\.00e-20 \| -4 decades \| 4 decades \| 8 decades \|' \
    '^``lane\.margin_early_ps`` \(ps\) \| ss \| no row \| 17 \| 20 \| \+3 \|'

# a row missed at 2x is a figure, not a failed run
sound "$work/missed" x1 0.15f 4 80 20 1e-20
sound "$work/missed" x2 0.3f 15 50 17 1e-10
run "$work/missed" x2 ss pi 1 0.3f $'pi_codes,ss,64,codes,schematic\npi_inl,ss,15,degrees,schematic' $'codes = 64\ninl_deg = 15'
expect missed 0 \
    '^``pi_inl`` \(degrees\) \| ss \| at most 14 \| 4 \| 15 \| \+11 \| 10 \| -1 \|' \
    '^``eye_height`` \(mV\) \| ss \| at least 60 \| 80 \| 50 \| -30 \| 20 \| -10 \|' \
    '^``jitter_tolerance`` \| ss \| at most 1\.00e-12 \| 1\.00e-20 \| 1\.00e-10 \| \+10 decades \| 8 decades \| -2 decades \|'

# failed runs stay in the report with their reason
sound "$work/voided" x1 0.15f 4 80 20 1e-20
sound "$work/voided" x2 0.3f 5.5 70 17 1e-16
run "$work/voided" x2 ss lane 1 0.3f "" "ngspice: Error: timestep too small"
expect voided 1 \
    '^``eye_height`` \(mV\) \| ss \| at least 60 \| 80 \| failed run \| +\| 20 \| +\|' \
    '^``lane\.margin_early_ps`` \(ps\) \| ss \| no row \| 20 \| failed run \|' \
    '^- 2x, lane at ss: signoff sim exited with 1 and measured no row: ngspice: Error: timestep too small'

sound "$work/crashed" x1 0.15f 4 80 20 1e-20
sound "$work/crashed" x2 0.3f 5.5 70 17 1e-16
sed -i 's/"exit": 0/"exit": -9/' "$work/crashed/x1/build/wireloads/tt/pi.json"
expect crashed 1 '^- 1x, pi at tt: signoff sim exited with -9' '^``pi_codes`` \(codes\) \| tt \| 64 to 64 \| failed run \| 64 \|'

sound "$work/unrecorded" x1 0.15f 4 80 20 1e-20
sound "$work/unrecorded" x2 0.3f 5.5 70 17 1e-16
rm "$work/unrecorded/x2/build/wireloads/tt/model.json"
expect unrecorded 1 '^- 2x, model at tt: no record of the run'

sound "$work/netlists" x1 0.15f 4 80 20 1e-20
sound "$work/netlists" x2 0.3f 5.5 70 17 1e-16
echo '{"exit": 0, "cpu_s": 1.0, "netlist_fault": "cell netlists hold wire loads {0.15f: 3}"}' \
    > "$work/netlists/x2/build/wireloads/ss/pi.json"
sed -i 's/"value": "0.15f"/"value": "0.3f"/' "$work/netlists/x1/build/wireloads/tt/pi.json"
expect netlists 1 '^- 2x, pi at ss: cell netlists hold wire loads' "^- 1x, pi at tt: the cell netlists' wire loads were not checked"

sound "$work/garbled_run" x1 0.15f 4 80 20 1e-20
sound "$work/garbled_run" x2 0.3f 5.5 70 17 1e-16
sed -i 's/^pi_inl,ss,5.5,/pi_inl,ss,5.5x,/' "$work/garbled_run/x2/build/wireloads/ss/pi/spec/values.csv"
rm "$work/garbled_run/x1/build/wireloads/ss/lane/spec/values.csv"
expect garbled_run 1 "^- 2x, pi at ss: .*'5\.5x' is not a number" '^- 1x, lane at ss: values file unreadable'

sound "$work/unlike" x1 0.15f 4 80 20 1e-20
sound "$work/unlike" x2 0.3f 5.5 70 17 1e-16
sed -i 's/"corners": \["tt", "ss"\]/"corners": ["tt"]/' "$work/unlike/x1/build/wireloads/runs.json"
refused unlike "other benches or corners" \
    python3 tools/wireloads.py table "$work/unlike" "$work/unlike.rst" --config "$config"
refused no_runs "no record of the 2x runs" \
    python3 tools/wireloads.py table "$work/no_runs" "$work/no_runs.rst" --config "$config"

# the 1x column from a values file of a whole run
base=$work/base.csv
printf 'row,where,value,unit,netlist\npi_codes,tt,64,codes,schematic\npi_codes,ss,64,codes,schematic\npi_inl,ss,4.25,degrees,schematic\neye_height,ss,81,mV,schematic\n' > "$base"
sound "$work/based" x2 0.3f 5.5 70 17 1e-16
EXTRA=(--base-values "$base" --base-run "the make check run" --base-commit abc1234 --base-date 2026-01-02)
expect based 0 \
    '^1x \| values file of the make check run \(build/tests/wireloads/base\.csv\) \| abc1234 \| 2026-01-02 \| tt, ss$' \
    '^``pi_inl`` \(degrees\) \| ss \| at most 14 \| 4\.25 \| 5\.5 \| \+1\.25 \| 9\.75 \| 8\.5 \|' \
    '^``eye_height`` \(mV\) \| ss \| at least 60 \| 81 \| 70 \| -11 \|' \
    '^``eye_height`` \(mV\) \| tt \| at least 60 \| not in the values file \| 100 \|' \
    '^``lane\.margin_early_ps`` \(ps\) \| ss \| no row \| not in the values file \| 17 \|' \
    '^The columns come from different commits \(abc1234 and testcase\)'

for broken in garbled missing_column duplicate unknown_row unknown_corner not_finite short_line; do
    cp "$base" "$work/$broken.csv"
done
sed -i 's/^pi_inl,ss,4.25,/pi_inl,ss,4.2x5,/' "$work/garbled.csv"
sed -i '1s/value/figure/' "$work/missing_column.csv"
echo 'pi_inl,ss,4.5,degrees,schematic' >> "$work/duplicate.csv"
echo 'nokit_row,ss,1,,schematic' >> "$work/unknown_row.csv"
echo 'pi_codes,hot,64,codes,schematic' >> "$work/unknown_corner.csv"
sed -i 's/^pi_inl,ss,4.25,/pi_inl,ss,inf,/' "$work/not_finite.csv"
echo 'pi_codes,tt' >> "$work/short_line.csv"
expect_refused_base() {
    local name=$1 text=$2 file=$3
    shift 3
    refused "$name" "$text" python3 tools/wireloads.py table "$work/based" "$work/$name.rst" --config "$config" \
        --base-values "$file" "$@"
}
named=(--base-run "the make check run" --base-commit abc1234 --base-date 2026-01-02)
expect_refused_base base_garbled "'4\.2x5' is not a number" "$work/garbled.csv" "${named[@]}"
expect_refused_base base_missing_column "lacks the columns row, where and value" "$work/missing_column.csv" "${named[@]}"
expect_refused_base base_duplicate "row pi_inl at ss is given twice" "$work/duplicate.csv" "${named[@]}"
expect_refused_base base_unknown_row "rows that the configuration lacks: nokit_row" "$work/unknown_row.csv" "${named[@]}"
expect_refused_base base_unknown_corner "corners that the configuration lacks: hot" "$work/unknown_corner.csv" "${named[@]}"
expect_refused_base base_not_finite "inf is not finite" "$work/not_finite.csv" "${named[@]}"
expect_refused_base base_short_line "another count of fields" "$work/short_line.csv" "${named[@]}"
expect_refused_base base_missing_file "values file unreadable" "$work/absent.csv" "${named[@]}"
expect_refused_base base_unnamed "needs --base-commit, --base-date" "$base" --base-run "the make check run"

# copies of a made-up project: only the circuits' Cw_ lines change
source=$work/source
mkdir -p "$source/circuits" "$source/benches"
cat > "$source/circuits/amp.sp" <<'EOF'
* amp
.subckt amp inp outp vdd vss
Rload vdd outp {2k*res_scale}
Cw_outp outp vss {0.15f*cap_scale}
Cmiller inp outp {0.15f*cap_scale}
Nm1 outp inp tail vss nmos_lvt nfin=4
Cw_tail tail vss {0.15f*cap_scale}
.ends
EOF
cat > "$source/circuits/buf.sp" <<'EOF'
* buf
.subckt buf a y vdd vss
  cw_mid mid vss {0.15f*cap_scale}
.ends
EOF
cat > "$source/circuits/route.sp" <<'EOF'
.subckt route near far vss length=1 ohm=1 ff=1 routes=1
Rwire near far {routes*length*ohm*res_scale}
.ends
EOF
echo 'Cw_stim stim 0 {0.15f*cap_scale}' > "$source/benches/deck.sp"
echo 'untracked' > "$source/circuits/scratch.sp.orig"
git -C "$source" init -q
git -C "$source" add circuits/amp.sp circuits/buf.sp circuits/route.sp benches/deck.sp
git -C "$source" -c user.name=test -c user.email=test@localhost commit -q -m fixture

copy_step() {
    python3 tools/wireloads.py copy "$work/$1" "$2" --source "$3" > "$work/$1.$2.out" 2>&1
}
if copy_step copies x2 "$source" && copy_step copies x1 "$source"; then
    doubled=$work/copies/x2
    if ! diff <(sed -E '/^ *[Cc]w_/s/\{0\.15f\*cap_scale\}/{0.3f*cap_scale}/' "$source/circuits/amp.sp") "$doubled/circuits/amp.sp" > /dev/null; then
        miss doubled "amp.sp differs from the expected doubling: $(diff "$source/circuits/amp.sp" "$doubled/circuits/amp.sp" | head -n 4)"
    elif [ "$(grep -c '{0\.3f\*cap_scale}' "$doubled/circuits/amp.sp" "$doubled/circuits/buf.sp" | awk -F: '{ s += $2 } END { print s }')" != 3 ]; then
        miss doubled "not exactly 3 loads at 0.3f"
    elif ! grep -q '^Cmiller inp outp {0\.15f\*cap_scale}$' "$doubled/circuits/amp.sp"; then
        miss doubled "a capacitor that is no wire load changed"
    elif ! cmp -s "$source/benches/deck.sp" "$doubled/benches/deck.sp"; then
        miss doubled "a bench's load changed"
    elif [ -e "$doubled/circuits/scratch.sp.orig" ]; then
        miss doubled "an untracked file was copied"
    elif ! grep -q '"loads": 3' "$doubled/build/wireloads/copy.json" || ! grep -q '"wire_load": "0.3f"' "$doubled/build/wireloads/copy.json"; then
        miss doubled "copy.json lacks the count or the value"
    elif ! tr -d ' \n' < "$doubled/build/wireloads/copy.json" | grep -q '"bench_loads":{"benches/deck.sp":1}'; then
        miss doubled "copy.json lacks the bench's own load"
    elif ! grep -q '^\.subckt route near far vss length=1 ohm=1 ff=1 routes=2$' "$doubled/circuits/route.sp"; then
        miss doubled "the routes are not doubled"
    else
        pass doubled
    fi
    if diff -r -x build "$source" "$work/copies/x1" | grep -v '^Only in build/tests/wireloads/source' | grep -q .; then
        miss unchanged "the 1x copy differs from the tracked files"
    else
        pass unchanged
    fi
else
    miss copies "copy failed: $(tail -n 2 "$work/copies.x2.out" "$work/copies.x1.out")"
fi

# sources that must be refused
bad_source() {
    local name=$1 text=$2 file=$3 line=$4
    rm -rf "$work/$name.source"
    cp -r "$source" "$work/$name.source"
    if [ -n "$line" ]; then
        echo "$line" >> "$work/$name.source/$file"
    else
        sed -i '/^ *[Cc]w_/d' "$work/$name.source/circuits/"*.sp
    fi
    git -C "$work/$name.source" -c user.name=test -c user.email=test@localhost commit -qam "$name"
    refused "$name" "$text" python3 tools/wireloads.py copy "$work/$name" x2 --source "$work/$name.source"
}
bad_source no_loads "no wire loads" "" ""
bad_source two_routes "2 route definitions" circuits/route.sp '.subckt route far near vss routes=1'
rm -rf "$work/routes_set.source"
cp -r "$source" "$work/routes_set.source"
sed -i 's/routes=1$/routes=3/' "$work/routes_set.source/circuits/route.sp"
git -C "$work/routes_set.source" -c user.name=test -c user.email=test@localhost commit -qam routes_set
refused routes_set "routes=3 in the tracked files" python3 tools/wireloads.py copy "$work/routes_set" x2 --source "$work/routes_set.source"
bad_source other_value "circuits/amp\.sp:9: \{0\.2f\*cap_scale\}" circuits/amp.sp 'Cw_extra extra vss {0.2f*cap_scale}'
bad_source plain_value "unexpected form" circuits/amp.sp 'Cw_extra extra vss 0.15f'
bad_source continued "unexpected form" circuits/amp.sp $'Cw_extra extra vss {0.15f*cap_scale}\n+ m=2'
bad_source other_case "amp\.sp:9" circuits/amp.sp 'CW_EXTRA extra vss {0.3f*cap_scale}'
rm "$work/no_loads.source/circuits/amp.sp"
refused deleted "tracked file circuits/amp.sp is missing" \
    python3 tools/wireloads.py copy "$work/deleted" x2 --source "$work/no_loads.source"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
