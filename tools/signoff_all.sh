#!/usr/bin/env bash
# Runs signoff whole on each configuration in signoff/, then prints the open list.
set -uo pipefail

status=0
mkdir -p build/check
for config in signoff/*.toml; do
  case $config in *.limits.toml) continue ;; esac
  name=$(basename "$config" .toml)
  signoff run "$config" 2>&1 | tee "build/check/$name.log"
  rc=${PIPESTATUS[0]}
  verdict=$(tail -n 1 "build/check/$name.log")
  case $verdict in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) status=1 ;;
  esac
  [ "$rc" -eq 0 ] || status=1

  # wall time of each bench run, from its first input to its last log line, and
  # the ngspice CPU seconds that a command bench prints (a deck bench is one
  # single-threaded ngspice run, so its wall time stands for its CPU)
  echo "Bench times ($name):"
  for run in build/signoff/"$name"/spec/*/*/; do
    [ -d "$run" ] || continue
    first=$(stat -c %Y "$run"/*.cmd 2>/dev/null | sort -n | head -n 1)
    last=$(stat -c %Y "$run"/*.log 2>/dev/null | sort -n | tail -n 1)
    [ -n "$first" ] && [ -n "$last" ] || continue
    cpu=""
    [ -f "$run/command.log" ] && cpu=$(awk '$1 ~ /(^|_)cpu_s$/ && $2 == "=" { sum += $3; found = 1 }
      END { if (found) printf ", ngspice %.0f CPU s", sum }' "$run/command.log")
    echo "  $(basename "$(dirname "$run")") $(basename "$run"): $((last - first)) s$cpu"
  done
done

echo
echo "Open items (signoff/pending):"
if [ -f signoff/pending ]; then
  grep -vE '^[[:space:]]*(#|$)' signoff/pending
else
  echo "signoff/pending is missing"
  status=1
fi
exit $status
