#!/usr/bin/env bash
# Self-checking bench of the lane logic, its loops closed around the lane model on the cases of tests/cases/logic.
set -euo pipefail

root=$(pwd)
model=$root/build/bin/lanemodel
[ -x "$model" ] || { echo "lanemodel missing (make model)" >&2; exit 1; }
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

"$model" logic --cases "$root/tests/cases/logic" --work "$work"
