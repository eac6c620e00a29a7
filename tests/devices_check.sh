#!/usr/bin/env bash
# tools/devices.py on netlists of known counts
set -u
cd "$(dirname "$0")/.."

cases=tests/cases/devices
passed=0
failed=0

expect() {
    local name=$1 status=$2 text=$3 output actual
    shift 3
    output=$(python3 tools/devices.py "$@" 2>&1)
    actual=$?
    if [ "$actual" -ne "$status" ]; then
        echo "FAIL  $name: exit $actual, expected $status"
        failed=$((failed + 1))
    elif ! grep -qE -- "$text" <<< "$output"; then
        echo "FAIL  $name: output lacks '$text'"
        failed=$((failed + 1))
    else
        echo "pass  $name"
        passed=$((passed + 1))
    fi
}

expect leaf 0 '^leaf_devices = 2$' leaf $cases/nested.sp
expect pair 0 '^pair_devices = 5$' pair $cases/nested.sp
expect top 0 '^top_devices = 12$' top $cases/nested.sp
expect table 0 '^pair 2 5 10$' top $cases/nested.sp --table
expect missing-cell 1 'no subcircuit nocell' nocell $cases/nested.sp
expect self-instance 1 'instantiates itself' again $cases/loop.sp
expect missing-file 1 'No such file' top $cases/absent.sp

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
