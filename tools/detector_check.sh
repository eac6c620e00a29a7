#!/usr/bin/env bash
# The bench detector's pulse against the inverse FFT of its .ac response, and its loss at 8 GHz.
set -euo pipefail

signoff sim signoff/lane.toml detector_ac --corner tt
run=build/signoff/lane.sim.detector_ac/spec/detector_ac/tt
result=$(build/bin/lanemeas detector --ac "$run/ac.txt" --pulse "$run/pulse.txt" --ui 62.5p --rise 10p --start 100p --at 8g)
echo "$result"

# the pulse must follow its own .ac response within 2% of its peak
awk '$1 == "pulse_error_pct" { found = 1; ok = ($3 < 2) }
     END { if (!found) print "pulse_error_pct missing"; exit !(found && ok) }' <<< "$result"
