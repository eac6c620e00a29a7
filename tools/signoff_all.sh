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
